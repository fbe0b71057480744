import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure.transfer import (MeasurementError, fit_error_lsb, fit_line, is_monotonic, read_figures,
                              worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INTERVALS = [2, 5, 10, 20, 30]


# LINE FIT
def test_fit_recovers_slope_and_pedestal():
    codes = [14 + 27.5 * t for t in INTERVALS]
    slope, intercept = fit_line(INTERVALS, codes)
    assert slope == pytest.approx(27.5, abs=1e-9)
    assert intercept == pytest.approx(14, abs=1e-9)
    assert fit_error_lsb(INTERVALS, codes) == pytest.approx(0, abs=1e-9)


def test_fit_sign_follows_codes():
    slope, _ = fit_line(INTERVALS, [1000 - 30 * t for t in INTERVALS])
    assert slope == pytest.approx(-30)


def test_fit_error_of_one_raised_point():
    # a 3-code bump in the middle of three points leaves residuals of -1, +2, -1
    assert fit_error_lsb([0, 1, 2], [0, 4, 2]) == pytest.approx(2.0)
    assert fit_error_lsb([2, 1, 0], [2, 4, 0]) == pytest.approx(2.0)


def test_fit_error_does_not_depend_on_order():
    codes = [70, 150, 290, 560, 845]
    assert fit_error_lsb(INTERVALS, codes) == pytest.approx(
        fit_error_lsb(INTERVALS[::-1], codes[::-1]))


# MONOTONICITY
def test_monotonic_rising():
    assert is_monotonic(INTERVALS, [64, 140, 270, 520, 790])


def test_monotonic_in_any_order():
    assert is_monotonic(INTERVALS[::-1], [790, 520, 270, 140, 64])


def test_monotonic_catches_a_step_back_and_a_flat_step():
    assert not is_monotonic(INTERVALS, [64, 140, 139, 520, 790])
    assert not is_monotonic(INTERVALS, [64, 140, 140, 520, 790])


def test_monotonic_catches_a_falling_curve():
    assert not is_monotonic(INTERVALS, [790, 520, 270, 140, 64])


# WORST CASE
def test_worst_against_a_maximum_in_both_orders():
    assert worst({"tt": 3.0, "ff": 5.5}, limit_max=6) == ("ff", 5.5)
    assert worst({"ff": 5.5, "tt": 3.0}, limit_max=6) == ("ff", 5.5)


def test_worst_against_a_minimum_in_both_orders():
    assert worst({"ss": 42.0, "tt": 60.0}, limit_min=16) == ("ss", 42.0)
    assert worst({"tt": 60.0, "ss": 42.0}, limit_min=16) == ("ss", 42.0)


def test_worst_inside_a_window_takes_the_nearer_edge():
    slopes = {"ss": 25.0, "tt": 27.5, "ff": 31.9}
    assert worst(slopes, limit_min=23.8, limit_max=32.2) == ("ff", 31.9)
    slopes = {"ff": 30.0, "tt": 27.5, "ss": 24.0}
    assert worst(slopes, limit_min=23.8, limit_max=32.2) == ("ss", 24.0)


def test_worst_needs_values_and_a_limit():
    with pytest.raises(MeasurementError):
        worst({}, limit_max=1)
    with pytest.raises(MeasurementError):
        worst({"tt": 1.0})
    with pytest.raises(MeasurementError):
        worst({"tt": math.nan}, limit_max=1)


# GARBLED INPUT
@pytest.mark.parametrize("intervals, codes", [
    (INTERVALS, [64, 140, 270, 520]),
    (INTERVALS, [64, 140, "x", 520, 790]),
    (INTERVALS, [64, 140, math.nan, 520, 790]),
    ([2, 2, 10, 20, 30], [64, 140, 270, 520, 790]),
    ([2, 5], [64, 140]),
])
def test_bad_points_fail(intervals, codes):
    with pytest.raises(MeasurementError):
        fit_line(intervals, codes)
    with pytest.raises(MeasurementError):
        is_monotonic(intervals, codes)


def test_read_figures_takes_only_the_named_ones():
    text = "a = 1\nnoise line\nb = 2.5e-3\ntdone = 1\ntdone = 2\n"
    assert read_figures(text, ["a", "b"]) == {"a": 1.0, "b": 0.0025}


def test_read_figures_rejects_garbled_missing_and_conflicting_values():
    with pytest.raises(MeasurementError):
        read_figures("code_10ns = 2#9\n", ["code_10ns"])
    with pytest.raises(MeasurementError):
        read_figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(MeasurementError):
        read_figures("a = inf\n", ["a"])
    with pytest.raises(MeasurementError):
        read_figures("a = 1\n", ["a", "b"])


# CHAIN POST SCRIPT
def run_post(case):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "chain_post.py"), str(CASES / case)],
                          capture_output=True, text=True, cwd=ROOT)


def test_chain_post_on_an_ideal_log():
    result = run_post("chain_ideal.log")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout, ["monotonic", "slope_codes_per_ns", "pedestal_codes",
                                           "fit_error_lsb", "code_min", "code_max"])
    assert figures["monotonic"] == 1
    assert figures["slope_codes_per_ns"] == pytest.approx(27.5, abs=1e-3)
    assert figures["pedestal_codes"] == pytest.approx(14, abs=0.01)
    assert figures["fit_error_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["code_min"] == 69
    assert figures["code_max"] == 839


@pytest.mark.parametrize("case", ["chain_garbled.log", "chain_missing.log", "no_such.log"])
def test_chain_post_fails_on_bad_logs(case):
    result = run_post(case)
    assert result.returncode != 0
    assert "fit_error_lsb" not in result.stdout
