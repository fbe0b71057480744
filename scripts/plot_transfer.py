"""Plots the chain bench's codes and their distance from the fitted line, one trace a corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.transfer import fit_line, read_figures

INTERVALS_NS = (2, 5, 10, 20, 30)
CORNERS = ("ss_1p14V_0C", "tt_1p20V_27C", "ff_1p26V_70C")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder with chain/CORNER/run.log, as signoff run leaves it")
    parser.add_argument("png")
    parser.add_argument("--label", default="signoff run signoff/brevflight.toml",
                        help="the run that made the logs, for the title")
    args = parser.parse_args()

    figure, (codes_axis, error_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    names = [f"code_{t}ns" for t in INTERVALS_NS]
    for corner in CORNERS:
        log = Path(args.runs) / "chain" / corner / "run.log"
        figures = read_figures(log.read_text(), names)
        codes = [figures[name] for name in names]
        slope, intercept = fit_line(INTERVALS_NS, codes)
        errors = [c - (slope * t + intercept) for t, c in zip(INTERVALS_NS, codes)]
        codes_axis.plot(INTERVALS_NS, codes, "o-", label=f"{corner}, {slope:.2f} codes/ns")
        error_axis.plot(INTERVALS_NS, errors, "o-", label=corner)

    codes_axis.set_xlabel("interval (ns)")
    codes_axis.set_ylabel("code")
    codes_axis.legend(fontsize=7)
    codes_axis.grid(alpha=0.3)
    error_axis.set_xlabel("interval (ns)")
    error_axis.set_ylabel("distance from fit (LSB)")
    error_axis.grid(alpha=0.3)
    figure.suptitle(f"chain bench, schematic netlists, {args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
