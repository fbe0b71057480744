import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BINARY = (ROOT / "tests" / "cases" / "model_params_binary.txt").read_text()
SHOTS = [(300, 2), (700, 5), (1100, 10), (1500, 20), (1907, 30)]


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_model_codes", "-o", str(path),
                    str(ROOT / "rtl/brevflight_ctrl.sv"), str(ROOT / "model/brevflight_model.sv"),
                    str(ROOT / "benches/tb_model_codes.sv")], check=True)
    return path


def codes(program, folder, parameters):
    (folder / "params.txt").write_text(parameters)
    (folder / "shots.txt").write_text("".join(f"{start} {interval}\n" for start, interval in SHOTS))
    result = subprocess.run(["vvp", "-n", str(program), "+model_params=params.txt", "+shots=shots.txt",
                             "+codes=codes.txt"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        return None
    return [int(line.split()[1]) for line in (folder / "codes.txt").read_text().splitlines()]


def with_value(name, value):
    return "".join(f"{name} {value}\n" if line.split()[0] == name else line + "\n"
                   for line in BINARY.splitlines())


# KNOWN CODES
def test_binary_dac_gives_the_floor_of_held_over_an_lsb(program, tmp_path):
    # held = VREFN + 0.6 LSB + 28 LSB/ns
    assert codes(program, tmp_path, BINARY) == [56, 140, 280, 560, 840]


def test_comparator_offset_lowers_every_code(program, tmp_path):
    assert codes(program, tmp_path, with_value("comp_offset_v", 0.0025)) == [51, 135, 275, 555, 835]


def test_offset_is_divided_by_the_attenuation(program, tmp_path):
    parameters = with_value("comp_offset_v", 0.0025)
    parameters = parameters.replace("attenuation 1\n", "attenuation 0.5\n")
    assert codes(program, tmp_path, parameters) == [46, 130, 270, 550, 830]


# A threshold that rises by 5 LSB from every bit at VREFN to every bit at VREFP moves each code
# by about 5 LSB times its share of full scale.
def test_a_rising_threshold_lowers_the_upper_codes_most(program, tmp_path):
    assert codes(program, tmp_path, with_value("comp_offset_span_v", 0.0025)) == [56, 139, 279, 557, 836]


def test_a_falling_threshold_raises_them(program, tmp_path):
    assert codes(program, tmp_path, with_value("comp_offset_span_v", -0.0025)) == [56, 141, 281, 563, 844]


def test_a_heavy_msb_lowers_the_upper_half_only(program, tmp_path):
    assert codes(program, tmp_path, with_value("weight9", 516)) == [56, 140, 280, 556, 836]


# held = VREFN + 0.6 LSB + 28 LSB/ns + 2e-3 LSB/ns^2, so 0.8 LSB more at 20 ns and 1.8 at 30 ns
def test_curvature_raises_the_long_intervals(program, tmp_path):
    assert codes(program, tmp_path, with_value("curvature_v_per_ns2", 1e-6)) == [56, 140, 280, 561, 842]


def test_negative_curvature_lowers_them(program, tmp_path):
    assert codes(program, tmp_path, with_value("curvature_v_per_ns2", -1e-6)) == [56, 140, 280, 559, 838]


# PARAMETER FILES THAT MUST FAIL
@pytest.mark.parametrize("parameters", [
    "\n".join(BINARY.splitlines()[:-1]) + "\n",
    BINARY + "weight9 512\n",
    BINARY.replace("attenuation 1", "attenuation one"),
    "".join(line + "\n" for line in BINARY.splitlines() if not line.startswith("curvature_v_per_ns2")),
    "".join(line + "\n" for line in BINARY.splitlines() if not line.startswith("comp_offset_span_v")),
    BINARY + "gain 2\n",
    "",
])
def test_incomplete_or_garbled_parameters_fail(program, tmp_path, parameters):
    assert codes(program, tmp_path, parameters) is None
