import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.logic_log import read_control_log, read_system_log
from measure.transfer import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# CONTROL TESTBENCH
def test_control_pass():
    assert read_control_log(case("logic_control_pass.log"), 0) == {"checks": 2001, "failures": 0}


def test_control_failures_with_its_fatal_exit():
    assert read_control_log(case("logic_control_fail.log"), 1) == {"checks": 2001, "failures": 2}


def test_control_watchdog_is_not_a_count():
    with pytest.raises(MeasurementError, match="no summary"):
        read_control_log(case("logic_control_watchdog.log"), 1)


def test_control_error_exit_without_failures():
    with pytest.raises(MeasurementError, match="exit code"):
        read_control_log(case("logic_control_pass.log"), 1)


# SYSTEM TESTBENCH
def test_system_pass():
    assert read_system_log(case("logic_system_pass.log"), 0) == {
        "shots": 219, "checks": 15889, "failures": 0, "listed misses": 1}


def test_system_failures():
    assert read_system_log(case("logic_system_fail.log"), 0)["failures"] == 2


def test_system_watchdog_is_not_a_count():
    with pytest.raises(MeasurementError, match="no summary"):
        read_system_log(case("logic_system_watchdog.log"), 1)


def test_system_garbled_summary():
    with pytest.raises(MeasurementError, match="no summary"):
        read_system_log(case("logic_system_garbled.log"), 0)


def test_system_two_summaries():
    with pytest.raises(MeasurementError, match="2 summary lines"):
        read_system_log(case("logic_system_twice.log"), 0)


def test_system_error_exit():
    with pytest.raises(MeasurementError, match="exit code"):
        read_system_log(case("logic_system_pass.log"), 1)


@pytest.mark.parametrize("reader", [read_control_log, read_system_log])
def test_missing_log(reader):
    with pytest.raises(MeasurementError, match="no summary"):
        reader("", 0)


# WHOLE COMMAND
@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_command_fails_on_a_compile_error(tmp_path):
    broken = tmp_path / "project"
    for folder in ("rtl", "model", "measure", "tests/logic", "tests/cases"):
        shutil.copytree(ROOT / folder, broken / folder)
    rtl = broken / "rtl" / "brevflight_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "", 1))
    result = subprocess.run([sys.executable, str(broken / "tests" / "logic" / "run_logic.py")],
                            capture_output=True, text=True, env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "failures =" not in result.stdout
