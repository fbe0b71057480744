import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402
from figures import FigureError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# TIMER OUTPUT
def test_corner_slacks_known_answer():
    assert figures.corner_slacks(case("flow_timer_slow.txt")) == {
        "setup": 0.8098, "hold": 0.3307, "recovery": 18.3173, "removal": 0.4039}
    assert figures.corner_slacks(case("flow_timer_fast.txt")) == {
        "setup": 1.4844, "hold": -0.0125, "recovery": 19.1851, "removal": -0.021}


def test_garbled_timer_output_fails():
    with pytest.raises(FigureError):
        figures.corner_slacks(case("flow_timer_garbled.txt"))
    with pytest.raises(FigureError):
        figures.corner_slacks("")


def test_timer_output_without_removal_fails():
    with pytest.raises(FigureError, match="removal"):
        figures.corner_slacks(case("flow_timer_no_removal.txt"))


def test_layout_cells_known_answer():
    assert figures.layout_cells(case("flow_timer_slow.txt")) == {
        "sg13g2_dfrbpq_1": 48, "sg13g2_inv_1": 15, "sg13g2_tiehi": 1}
    with pytest.raises(FigureError):
        figures.layout_cells("corner_setup_slack_ns 1.0\n")


# WORST OVER THE TWO CORNERS
def slacks(setup, hold, recovery, removal):
    return {"setup": setup, "hold": hold, "recovery": recovery, "removal": removal}


@pytest.mark.parametrize("slow, fast, worst", [
    # slow worse in setup and removal, fast worse in hold and recovery
    (slacks(0.5, 0.3, 19.0, 0.1), slacks(1.5, 0.1, 18.0, 0.4), slacks(0.5, 0.1, 18.0, 0.1)),
    # the other way round
    (slacks(1.5, 0.1, 18.0, 0.4), slacks(0.5, 0.3, 19.0, 0.1), slacks(0.5, 0.1, 18.0, 0.1)),
    (slacks(-0.2, 0.4, 0.3, -0.02), slacks(0.7, -0.05, -0.6, 0.2), slacks(-0.2, -0.05, -0.6, -0.02)),
])
def test_worst_is_picked_in_either_order(slow, fast, worst):
    assert figures.worst_slacks({"slow": slow, "fast": fast}) == worst
    assert figures.worst_slacks({"fast": fast, "slow": slow}) == worst


def test_a_missing_corner_or_check_fails():
    with pytest.raises(FigureError):
        figures.worst_slacks({"slow": slacks(1.0, 1.0, 1.0, 1.0)})
    without_recovery = {"setup": 1.0, "hold": 1.0, "removal": 1.0}
    with pytest.raises(FigureError, match="recovery"):
        figures.worst_slacks({"slow": slacks(1.0, 1.0, 1.0, 1.0), "fast": without_recovery})


# ROUTING AND DRC REPORTS
def test_route_violations_known_answer(tmp_path):
    assert figures.route_violations(CASES / "flow_route_drc.rpt") == 2
    clean = tmp_path / "5_route_drc.rpt"
    clean.write_text("")
    assert figures.route_violations(clean) == 0


def test_missing_or_garbled_route_report_fails(tmp_path):
    with pytest.raises(FigureError):
        figures.route_violations(tmp_path / "5_route_drc.rpt")
    with pytest.raises(FigureError):
        figures.route_violations(CASES / "flow_route_drc_garbled.rpt")
    other = tmp_path / "other.rpt"
    other.write_text("Number of violations = 0\n")
    with pytest.raises(FigureError):
        figures.route_violations(other)


def test_drc_markers_known_answer():
    assert figures.drc_markers(CASES / "flow_drc.lyrdb") == 3


def test_missing_or_garbled_drc_report_fails(tmp_path):
    with pytest.raises(FigureError):
        figures.drc_markers(tmp_path / "none.lyrdb")
    with pytest.raises(FigureError):
        figures.drc_markers(CASES / "flow_drc_garbled.lyrdb")
    other = tmp_path / "other.lyrdb"
    other.write_text("<?xml version='1.0'?><report-database><categories/></report-database>")
    with pytest.raises(FigureError):
        figures.drc_markers(other)


# NETLIST AGAINST THE LAYOUT
def test_netlist_cells_known_answer():
    cells = figures.netlist_cells(CASES / "flow_gates.spice")
    assert cells == {"sg13g2_dfrbpq_1": 1, "sg13g2_inv_1": 1, "sg13g2_tiehi": 1}
    figures.compare_cells(dict(cells), cells)


def test_a_netlist_that_is_not_the_layout_fails(tmp_path):
    cells = figures.netlist_cells(CASES / "flow_gates.spice")
    with pytest.raises(FigureError):
        figures.compare_cells({**cells, "sg13g2_buf_4": 1}, cells)
    with pytest.raises(FigureError):
        figures.netlist_cells(CASES / "flow_gates.spice", subcircuit="brevflight_ctrl")
    with pytest.raises(FigureError):
        figures.netlist_cells(tmp_path / "none.spice")


# THE WHOLE COMMAND
def test_a_missing_build_gives_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py")], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout


def test_a_failed_openroad_gives_no_figure(tmp_path):
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        path = tmp_path / figures.RESULTS / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("")
    for source in (figures.SDC, figures.TCL):
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tmp_path / source)
    env = dict(os.environ, FLOW_HOME=str(tmp_path))
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), "--openroad", "false"],
                         cwd=tmp_path, env=env, capture_output=True, text=True)
    assert run.returncode != 0
    assert "openroad failed" in run.stderr
    assert " = " not in run.stdout


# THE TIMER SCRIPT, ON A SMALL NETLIST
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
needs_openroad = pytest.mark.skipif(shutil.which("openroad") is None or not PLATFORM.is_dir(),
                                    reason="openroad or the ORFS platform ihp-sg13g2 is not installed")


def openroad(script, cwd, **env):
    (cwd / "script.tcl").write_text(script)
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=cwd,
                          env=dict(os.environ, **env), capture_output=True, text=True)


@pytest.fixture
def tiny(tmp_path):
    for name in ("flow_tiny.v", "flow_tiny.sdc", "flow_tiny.spef"):
        shutil.copy(CASES / name, tmp_path / name)
    made = openroad(f"""
read_lef {PLATFORM}/lef/sg13g2_tech.lef
read_lef {PLATFORM}/lef/sg13g2_stdcell.lef
read_liberty {PLATFORM}/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog flow_tiny.v
link_design tiny
write_db flow_tiny.odb
""", tmp_path)
    assert made.returncode == 0, made.stdout + made.stderr
    return tmp_path


def tiny_env(tiny, **changes):
    env = {"FIGURES_LIB": str(PLATFORM / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib"),
           "FIGURES_ODB": str(tiny / "flow_tiny.odb"),
           "FIGURES_SPEF": str(tiny / "flow_tiny.spef"),
           "FIGURES_SDC": str(tiny / "flow_tiny.sdc")}
    env.update(changes)
    return env


@needs_openroad
def test_timer_script_against_the_timers_own_report(tiny):
    run = openroad((ROOT / "flow" / "figures.tcl").read_text(), tiny, **tiny_env(tiny))
    assert run.returncode == 0, run.stdout + run.stderr
    found = figures.corner_slacks(run.stdout)
    setup, hold = found["setup"], found["hold"]
    assert figures.layout_cells(run.stdout) == {
        "sg13g2_tiehi": 1, "sg13g2_dfrbpq_1": 3, "sg13g2_inv_1": 1, "sg13g2_dlhq_1": 1}
    assert "reset pin exempt: release/RESET_B" in run.stdout

    # The latch borrows, so the worst setup is the time that it may still borrow, and the
    # worst hold is the timer's own worst hold slack.
    check = openroad(f"""
read_liberty $::env(FIGURES_LIB)
read_db $::env(FIGURES_ODB)
read_sdc $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(FIGURES_SPEF)
report_checks -to pass/D -digits 4
puts "worst_hold [sta::time_sta_ui [sta::worst_slack_cmd min]]"
foreach pin {{launch/RESET_B capture/RESET_B}} {{
    foreach {{delay role}} {{max recovery min removal}} {{
        set end [lindex [find_timing_paths -to [get_pins $pin] -path_delay $delay] 0]
        puts "$role $pin [$end check_role] [sta::time_sta_ui [$end slack]]"
    }}
}}
""", tiny, **tiny_env(tiny))
    assert check.returncode == 0, check.stdout + check.stderr
    most = float(re.search(r"max time borrow\s+(\S+)", check.stdout).group(1))
    used = float(re.search(r"actual time borrow\s+(\S+)", check.stdout).group(1))
    assert used > 0
    assert setup == pytest.approx(most - used, abs=1e-4)
    assert 0 < setup < 5.0
    assert hold == pytest.approx(float(re.search(r"worst_hold (\S+)", check.stdout).group(1)), abs=1e-4)

    # Recovery and removal are the worse of the two reset pins in the timer's own report.
    for role in ("recovery", "removal"):
        found_roles = re.findall(rf"^{role} \S+ (\S+) (\S+)$", check.stdout, re.MULTILINE)
        assert [kind for kind, _ in found_roles] == [role, role]
        assert found[role] == pytest.approx(min(float(slack) for _, slack in found_roles), abs=1e-4)
        assert found[role] > 0


@needs_openroad
def test_timer_script_fails_when_a_reset_pin_is_not_timed(tiny):
    untimed = tiny / "untimed.sdc"
    untimed.write_text((tiny / "flow_tiny.sdc").read_text() + "set_false_path -hold -to [get_pins capture/RESET_B]\n")
    run = openroad((ROOT / "flow" / "figures.tcl").read_text(), tiny, **tiny_env(tiny, FIGURES_SDC=str(untimed)))
    assert run.returncode != 0
    assert "capture/RESET_B has no recovery or no removal check" in run.stdout + run.stderr
    assert "corner_removal_slack_ns" not in run.stdout


@needs_openroad
def test_timer_script_fails_without_its_parasitics(tiny):
    run = openroad((ROOT / "flow" / "figures.tcl").read_text(), tiny,
                   **tiny_env(tiny, FIGURES_SPEF=str(tiny / "none.spef")))
    assert run.returncode != 0
    assert "corner_setup_slack_ns" not in run.stdout
