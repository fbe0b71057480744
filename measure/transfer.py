"""Line fit, fit error, monotonicity and worst-case picks for the transfer curve."""

import math
import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasurementError(ValueError):
    pass


def _checked_pairs(intervals_ns, codes):
    if len(intervals_ns) != len(codes):
        raise MeasurementError(f"{len(intervals_ns)} intervals but {len(codes)} codes")
    if len(codes) < 3:
        raise MeasurementError("a line fit needs at least three points")
    pairs = []
    for interval, code in zip(intervals_ns, codes):
        try:
            interval, code = float(interval), float(code)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"not a number: {interval!r}, {code!r}") from error
        if not (math.isfinite(interval) and math.isfinite(code)):
            raise MeasurementError(f"not finite: {interval}, {code}")
        pairs.append((interval, code))
    if len({interval for interval, _ in pairs}) != len(pairs):
        raise MeasurementError("intervals repeat")
    return sorted(pairs)


def fit_line(intervals_ns, codes):
    """Least-squares slope (codes/ns) and intercept (codes)."""
    pairs = _checked_pairs(intervals_ns, codes)
    count = len(pairs)
    mean_t = sum(t for t, _ in pairs) / count
    mean_c = sum(c for _, c in pairs) / count
    sxx = sum((t - mean_t) ** 2 for t, _ in pairs)
    sxy = sum((t - mean_t) * (c - mean_c) for t, c in pairs)
    slope = sxy / sxx
    return slope, mean_c - slope * mean_t


def fit_error_lsb(intervals_ns, codes):
    """Largest distance of a code from the best-fit line, in LSB."""
    slope, intercept = fit_line(intervals_ns, codes)
    return max(abs(c - (slope * t + intercept)) for t, c in _checked_pairs(intervals_ns, codes))


def is_monotonic(intervals_ns, codes):
    """True when every longer interval gives a strictly higher code."""
    pairs = _checked_pairs(intervals_ns, codes)
    return all(later[1] > earlier[1] for earlier, later in zip(pairs, pairs[1:]))


def worst(values, limit_min=None, limit_max=None):
    """Key and value with the least margin to the limits (ties keep the first key)."""
    if not values:
        raise MeasurementError("nothing to pick from")
    if limit_min is None and limit_max is None:
        raise MeasurementError("a worst case needs a limit")

    def margin(value):
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"not finite: {value}")
        margins = []
        if limit_min is not None:
            margins.append(value - limit_min)
        if limit_max is not None:
            margins.append(limit_max - value)
        return min(margins)

    key = min(values, key=lambda name: margin(values[name]))
    return key, float(values[key])


def read_figures(text, names):
    """The named figures printed as 'name = number'; a name printed twice must agree."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise MeasurementError(f"garbled figure {name}: {raw!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
        if name in figures and figures[name] != value:
            raise MeasurementError(f"figure {name} printed twice with different values")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError("no " + ", ".join(missing))
    return figures
