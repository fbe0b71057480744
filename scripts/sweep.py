"""Converts every whole nanosecond from 2 to 30 ns at each corner and lists each code's distance from the lines."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.transfer import MeasurementError, fit_line, read_figures

CORNERS = ("tt_1p20V_27C", "ss_1p14V_0C", "ff_1p26V_70C")
INTERVALS_NS = tuple(range(2, 31))
CHAIN_INTERVALS_NS = (2, 5, 10, 20, 30)
SHOTS_PER_DECK = 8
FIRST_START_NS = 300
SHOT_SPACING_NS = 400
DONE_AFTER_START_NS = 330   # the sequence ends a fixed time after START at every interval
STOP_DELAY_NS = 0   # FE_OUT rises exactly one interval after START, as in the chain

DECK_HEAD = """sweep_{index}: intervals of {names} ns through the whole converter
.include circuits/brevflight.spice
.include circuits/brevflight_ctrl_cosim.spice
.include benches/supply.spice
.include benches/fixture.spice

Vstart start_src 0 pwl({start})
Vfe fe_src 0 pwl({stop})
Vsel sel_src 0 0
Vext ext_src 0 0

.tran 1n {end}n
.save v(vdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
run
meas tran vdd_end find v(vdd) at={last}n
let half = vdd_end/2
let codeword = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half) + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half) + 256*(v(code8) gt half) + 512*(v(code9) gt half)
let shot = 0
foreach interval {names}
  let shot = shot + 1
  meas tran tdone when v(done)=$&half rise=$&shot
  let tread = tdone + 5n
  meas tran code find codeword at=$&tread
  echo "code_{{$interval}}ns = $&code"
end
.endc
.end
"""


def pulse(points, at_ns, low, high):
    points += [f"{at_ns}n {low}", f"{at_ns + 0.2:g}n {high}", f"{at_ns + 4}n {high}", f"{at_ns + 4.2:g}n {low}"]


def deck(index, intervals):
    start, stop = ["0 0"], ["0 0.3"]
    for shot, interval in enumerate(intervals):
        at = FIRST_START_NS + shot * SHOT_SPACING_NS
        pulse(start, at, 0, "{vdd}")
        pulse(stop, at + interval + STOP_DELAY_NS, 0.3, 0.95)
    end = FIRST_START_NS + (len(intervals) - 1) * SHOT_SPACING_NS + DONE_AFTER_START_NS + 20
    return DECK_HEAD.format(index=index, names=" ".join(str(t) for t in intervals),
                            start=" ".join(start), stop=" ".join(stop), end=end, last=end - 10)


def groups():
    return [INTERVALS_NS[i:i + SHOTS_PER_DECK] for i in range(0, len(INTERVALS_NS), SHOTS_PER_DECK)]


def write_decks(folder):
    folder.mkdir(parents=True, exist_ok=True)
    config = ['include = "signoff/brevflight.toml"', 'name = "sweep"']
    for index, intervals in enumerate(groups()):
        path = folder / f"sweep_{index}.sp"
        path.write_text(deck(index, intervals))
        config += ["", "[[bench]]", f'name = "sweep_{index}"', f'deck = "{path}"']
    (folder / "sweep.toml").write_text("\n".join(config) + "\n")


def simulate(folder, bench, corner, reuse=False, schematic=False):
    out = folder / "runs" / f"{bench}_{corner}"
    log = folder / f"{bench}_{corner}.log"
    command = ["signoff", "sim", str(folder / "sweep.toml"), bench, "--corner", corner, "--out", str(out)]
    if schematic:
        command.append("--schematic")
    if not reuse or not run_log(out, bench, corner).exists():
        with log.open("w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            return bench, corner, result.returncode, log
    return bench, corner, 0, run_log(out, bench, corner)


def run_log(out, bench, corner):
    """ngspice's own output of the run, where the deck's echo lines stand one a line."""
    return out / "spec" / bench / corner / "run.log"


def line_errors(points, fit_intervals):
    slope, intercept = fit_line(fit_intervals, [points[t] for t in fit_intervals])
    return slope, {t: code - (slope * t + intercept) for t, code in points.items()}


def table(codes):
    """Rows of corner, interval, code and its distance from the line through all points and through the chain's five."""
    rows = []
    for corner, points in codes.items():
        missing = [t for t in INTERVALS_NS if t not in points]
        if missing:
            raise MeasurementError(f"{corner}: no code at {missing} ns")
        _, all_errors = line_errors(points, INTERVALS_NS)
        _, chain_errors = line_errors(points, CHAIN_INTERVALS_NS)
        for interval in INTERVALS_NS:
            rows.append((corner, interval, points[interval], all_errors[interval], chain_errors[interval]))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--folder", type=Path, default=Path("build/sweep"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the folder")
    parser.add_argument("--schematic", action="store_true", help="simulate the core's schematic in place of its layout")
    arguments = parser.parse_args()

    write_decks(arguments.folder)
    runs = [(f"sweep_{index}", corner) for corner in arguments.corners for index in range(len(groups()))]
    codes = {corner: {} for corner in arguments.corners}
    failed = []
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = pool.map(lambda run: simulate(arguments.folder, *run, arguments.reuse, arguments.schematic), runs)
        for bench, corner, status, log in jobs:
            index = int(bench.split("_")[1])
            names = [f"code_{t}ns" for t in groups()[index]]
            try:
                if status != 0:
                    raise MeasurementError(f"signoff sim exited {status}")
                figures = read_figures(log.read_text(), names)
            except MeasurementError as error:
                failed.append(f"{bench} at {corner}: {error} (see {log})")
                continue
            for name, value in figures.items():
                codes[corner][int(name[5:-2])] = value

    for line in failed:
        print(f"sweep: {line}", file=sys.stderr)
    complete = {corner: points for corner, points in codes.items() if len(points) == len(INTERVALS_NS)}
    rows = table(complete)
    lines = ["corner,interval_ns,code,error_all_lsb,error_chain_lsb"]
    lines += [f"{c},{t},{code:g},{a:.2f},{b:.2f}" for c, t, code, a, b in rows]
    (arguments.folder / "linearity.csv").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for corner in complete:
        worst_all = max(abs(a) for c, _, _, a, _ in rows if c == corner)
        worst_chain = max(abs(b) for c, _, _, _, b in rows if c == corner)
        print(f"{corner}: largest distance {worst_all:.2f} LSB from the line through all 29, "
              f"{worst_chain:.2f} LSB from the line through the chain's five")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
