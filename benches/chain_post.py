"""Fits the chain's five codes and prints the transfer figures."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.transfer import MeasurementError, fit_error_lsb, fit_line, is_monotonic, read_figures

INTERVALS_NS = (2, 5, 10, 20, 30)


def main(log_path):
    names = [f"code_{t}ns" for t in INTERVALS_NS]
    figures = read_figures(Path(log_path).read_text(), names)
    codes = [figures[name] for name in names]
    slope, intercept = fit_line(INTERVALS_NS, codes)
    print(f"monotonic = {int(is_monotonic(INTERVALS_NS, codes))}")
    print(f"fit_error_lsb = {fit_error_lsb(INTERVALS_NS, codes):.3f}")
    print(f"slope_codes_per_ns = {slope:.4f}")
    print(f"pedestal_codes = {intercept:.2f}")
    print(f"code_min = {min(codes):g}")
    print(f"code_max = {max(codes):g}")


if __name__ == "__main__":
    default = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else default)
    except (OSError, MeasurementError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        sys.exit(1)
