"""Block benches for the real-number model's parameters, the model in Icarus and, at tt, the transistor chain."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
from measure.linearity import agreement_lsb, linearity
from measure.transfer import MeasurementError, read_figures

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
CHAIN_INTERVALS_NS = (2, 5, 10, 20, 30)
CHAIN_STARTS_NS = (300, 700, 1100, 1500, 1907)
CORE_SHOTS_NS = (2, 16, 30)     # 16 ns is none of the chain's intervals
OFFSET_SHOTS_NS = (2, 16)
COMPARATOR_CODES = (128, 896)     # the codes of comp_dac
TYPICAL = "tt_1p20V_27C"

# BENCH REFERENCES
# The sources of every bench, which the model takes as exact.
VREFP_V = 0.855
VREFN_V = 0.343
VCM_V = 0.35

# DENSE SWEEP
# Eight points a code over 2 to 30 ns, every START 10 ns before a rising CLK edge.
SWEEP_POINTS = 28 * 28 * 8
SWEEP_PERIOD_NS = 400


class BenchError(RuntimeError):
    pass


def compose(deck, work, header, netlist):
    """The deck with the corner's header and cells, and every include written out in place."""
    lines = (ROOT / deck).read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            text = (ROOT / match.group(1)).read_text()
            body.extend(text.replace("$ROOT", str(ROOT)).splitlines())
        else:
            body.append(line)
    path = work / Path(deck).name
    path.write_text("\n".join(body) + "\n")
    return path


def simulate(deck, work, header, netlist, names):
    path = compose(deck, work, header, netlist)
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"{deck} stopped with exit {result.returncode}, see {log}")
    try:
        return read_figures(text, names)
    except MeasurementError as error:
        raise BenchError(f"{deck}: {error}") from error


def held_curve(core):
    """Pedestal, slope and curvature of the held voltage through the three core shots."""
    (t1, h1), (t2, h2), (t3, h3) = [(t, core[f"held_{t}ns_v"]) for t in CORE_SHOTS_NS]
    if not h1 < h2 < h3:
        raise MeasurementError(f"the held voltage does not rise with the interval ({h1:g}, {h2:g}, {h3:g} V)")
    curvature = ((h3 - h2) / (t3 - t2) - (h2 - h1) / (t2 - t1)) / (t3 - t1)
    slope = (h2 - h1) / (t2 - t1) - curvature * (t1 + t2)
    return h1 - slope * t1 - curvature * t1 ** 2, slope, curvature


def sample_offsets(core, attenuation):
    """Top plate less the reference plate after sampling, every bit at 0, less the ideal share of HELD against VREFN, for each core shot."""
    return {t: core[f"top_{t}ns_v"] - attenuation * (core[f"vrefn_{t}ns_v"] - core[f"held_{t}ns_v"])
            for t in CORE_SHOTS_NS}


def sample_offset(core, attenuation):
    """Mean sampling offset of the shots whose top plate stays above ground with every bit at 0.

    With every bit at 0 after the 30 ns shot the top plate sits below ground (about -0.09 V at
    ff_1p26V_70C), where the devices on it conduct, and it read 1.8 mV above the other two
    shots there. A conversion sets B9 on the edge where SAMPLE falls and never sees that level.
    """
    offsets = sample_offsets(core, attenuation)
    return sum(offsets[t] for t in OFFSET_SHOTS_NS) / len(OFFSET_SHOTS_NS)


def comparator_threshold(comparator, weights):
    """Threshold of the comparator with every bit at VREFN, and its rise to every bit at VREFP.

    comp_dac reads the threshold between the DAC's reference and top plates at two codes. It moves with the share
    of the array on VREFP, because the decision's kick reaches the references through the
    bottom-plate switches, so the model takes it as a line through the two.
    """
    shares = []
    for code in COMPARATOR_CODES:
        shares.append(sum(weights[bit] for bit in range(10) if code >> bit & 1) / 1024)
    low, high = (comparator[f"threshold_{code}_mv"] / 1000 for code in COMPARATOR_CODES)
    span = (high - low) / (shares[1] - shares[0])
    return low - span * shares[0], span


def parameters_from(core, dac, comparator):
    """Model parameters from the figures of the three block benches."""
    pedestal, slope, curvature = held_curve(core)
    offset = sample_offset(core, dac["attenuation"])
    comp_offset, comp_span = comparator_threshold(comparator, [dac[f"weight{bit}"] for bit in range(10)])
    parameters = {
        "slope_v_per_ns": slope,
        "curvature_v_per_ns2": curvature,
        "pedestal_v": pedestal,
        "droop_v_per_ns": core["droop_v_per_ns"],
        "comp_offset_v": comp_offset,
        "comp_offset_span_v": comp_span,
        "sample_offset_v": offset,
        "attenuation": dac["attenuation"],
        "vrefp_v": VREFP_V,
        "vrefn_v": VREFN_V,
        "vcm_v": VCM_V,
    }
    for bit in range(10):
        parameters[f"weight{bit}"] = dac[f"weight{bit}"]
    return parameters


def block_parameters(work, header, netlist):
    core = simulate("benches/model_core.sp", work, header, netlist,
                    [f"{name}_{t}ns_v" for t in CORE_SHOTS_NS for name in ("held", "top", "vrefn")]
                    + ["droop_v_per_ns"])
    dac = simulate("benches/dac_block.sp", work, header, netlist,
                   [f"weight{bit}" for bit in range(10)] + ["attenuation", "sample_offset_mv"])
    comparator = simulate("benches/comp_dac.sp", work, header, netlist,
                          [f"threshold_{code}_mv" for code in COMPARATOR_CODES])
    offsets = sample_offsets(core, dac["attenuation"])
    for t in OFFSET_SHOTS_NS:
        print(f"core_sample_offset_{t}ns_mv = {1e3 * offsets[t]:.4f}")
    print(f"dac_sample_offset_mv = {dac['sample_offset_mv']:.4f}")
    return parameters_from(core, dac, comparator)


def compile_model(work, parameters):
    """The Icarus program of the RTL around the model, and the parameter file it reads."""
    parameter_file = work / "model_params.txt"
    parameter_file.write_text("".join(f"{key} {value:.9g}\n" for key, value in parameters.items()))
    program = work / "model_codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model_codes", "-o", str(program),
                    str(ROOT / "rtl/brevflight_ctrl.sv"), str(ROOT / "model/brevflight_model.sv"),
                    str(ROOT / "benches/tb_model_codes.sv")], check=True)
    return program, parameter_file


def model_codes(work, program, parameter_file, shots, name):
    """Codes of the RTL around the model, one for each (START, interval) shot."""
    shot_file = work / f"{name}_shots.txt"
    shot_file.write_text("".join(f"{start:.4f} {interval:.4f}\n" for start, interval in shots))
    code_file = work / f"{name}_codes.txt"
    result = subprocess.run(["vvp", "-n", str(program), f"+model_params={parameter_file}",
                             f"+shots={shot_file}", f"+codes={code_file}"],
                            cwd=work, capture_output=True, text=True)
    (work / f"{name}_icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or f"{len(shots)} shots" not in result.stdout:
        raise BenchError(f"the model's {name} run stopped, see {name}_icarus.log")
    codes = {}
    for line in code_file.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] != fields[2]:
            raise BenchError(f"{name}: the logic's code differs from the model's own search: {line!r}")
        codes[float(fields[0])] = int(fields[1])
    if len(codes) != len(shots):
        raise BenchError(f"{name}: {len(codes)} codes for {len(shots)} shots")
    return codes


def chain_codes(work, header, netlist):
    names = [f"code_{interval}ns" for interval in CHAIN_INTERVALS_NS]
    figures = simulate("benches/chain.sp", work, header, netlist, names)
    return {float(interval): figures[f"code_{interval}ns"] for interval in CHAIN_INTERVALS_NS}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]

    parameters = block_parameters(work, header, netlist)
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")

    program, parameter_file = compile_model(work, parameters)
    five = model_codes(work, program, parameter_file, list(zip(CHAIN_STARTS_NS, CHAIN_INTERVALS_NS)), "five")
    for interval, code in five.items():
        print(f"model_code_{interval:g}ns = {code}")

    sweep = [(300 + SWEEP_PERIOD_NS * i, 2 + 28 * i / SWEEP_POINTS) for i in range(SWEEP_POINTS + 1)]
    dense = model_codes(work, program, parameter_file, sweep, "sweep")
    figures = linearity(list(dense), list(dense.values()))
    print(f"inl_lsb = {figures['inl_lsb']:.3f}")
    print(f"dnl_lsb = {figures['dnl_lsb']:.3f}")
    print(f"missing_codes = {figures['missing_codes']}")
    print(f"model_codes_per_ns = {figures['codes_per_ns']:.3f}")

    # TRANSISTOR CHAIN AT TYPICAL
    if corner == TYPICAL:
        transistors = chain_codes(work, header, netlist)
        for interval, code in transistors.items():
            print(f"chain_code_{interval:g}ns = {code:g}")
        print(f"agreement_lsb = {agreement_lsb(five, transistors):g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, BenchError, MeasurementError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
