import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,where,value,unit,netlist\n"
TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def run(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(HEADER + values)
    (spec / "table.md").write_text(TABLE)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)


def row_line(output, name):
    return next(line for line in output.splitlines() if line.startswith(f"| {name} |"))


def place_values(tmp_path, name, row, unit, pairs):
    case = tmp_path / name
    case.mkdir()
    return run(case, "".join(f'{row},"{place}",{value},{unit},schematic\n' for place, value in pairs))


# a mismatch row gives two values at one place
@pytest.mark.parametrize("row, pairs, expected", [
    ("code_min_mismatch", [("ss, 3sigma of 10 samples", 47.4), ("ss, 3sigma of 10 samples", 81.8)],
     "| 47.4 | ss, 3sigma of 10 samples |"),
    ("code_max", [("tt_1p20V_27C", 843), ("ff_1p26V_70C", 941)], "| 941 | ff_1p26V_70C |"),
])
def test_worst_value_in_both_orders(tmp_path, row, pairs, expected):
    for name, order in (("forward", pairs), ("reverse", pairs[::-1])):
        result = place_values(tmp_path, name, row, "code", order)
        assert result.returncode == 0, result.stderr
        assert expected in row_line(result.stdout, row)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(tmp_path / "none")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0


def test_garbled_value_fails(tmp_path):
    result = place_values(tmp_path, "garbled", "code_max", "code", [("ff_1p26V_70C", "9x41")])
    assert result.returncode != 0
    assert "garbled" in result.stderr


@pytest.mark.parametrize("deck, expected", [
    (".include circuits/brevflight.spice\n", "extracted core and comparator"),
    ("Xcore iref start stop clr vcm int_rst hold held started stopped vdd 0 t2v_core\n", "extracted core"),
    ("Xcore iref start stop clr vcm int_rst hold held started stopped vdd 0 t2v_core\n"
     "Xcomparator vcm top comp_clk comp_out vdd 0 comparator\n", "extracted core and comparator"),
    (".include circuits/integrator.spice\n.include circuits/sample_hold.spice\n", "schematic"),
    (".include circuits/integrator.spice\nXcmp inp inn clk out vdd 0 comparator\n", "schematic core, extracted comparator"),
    ("Xdac vin vrefp vrefn vcm top sample b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd 0 sar_dac\n"
     "Xcmp vcm top clk out vdd 0 comparator\n", "extracted comparator"),
    (".include circuits/sar_dac.spice\n", "schematic"),
])
def test_netlist_of_a_deck(deck, expected):
    sys.path.insert(0, str(ROOT / "scripts"))
    import results_table
    assert results_table.netlist(deck) == expected


# EVERY CORNER, FOR THE DATASHEET
def test_every_corner_lists_each_value_and_its_source(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(HEADER + "code_max,tt_1p20V_27C,843,code,schematic\n"
                                     "code_max,ff_1p26V_70C,941,code,schematic\n"
                                     "model_agreement,tt_1p20V_27C,2,LSB,schematic\n")
    (spec / "table.md").write_text(TABLE)
    output = subprocess.run([sys.executable, str(ROOT / "scripts" / "results_table.py"), str(tmp_path),
                             "--every-corner"], capture_output=True, text=True, cwd=ROOT).stdout
    lines = output.splitlines()
    start = lines.index("   * - code_max")
    assert lines[start + 2:start + 5] == ["     - tt_1p20V_27C", "     - 843", "     - extracted core and comparator"]
    assert lines[start + 7:start + 9] == ["     - ff_1p26V_70C", "     - 941"]
    agreement = lines.index("   * - model_agreement")
    assert lines[agreement + 4] == "     - model, block benches on the extracted core and comparator"
    flow = lines.index("   * - flow_violations")
    assert lines[flow + 2:flow + 4] == ["     - not run", "     - none"]
