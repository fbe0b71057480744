import re
import subprocess

import pytest

from measure.transfer import MeasurementError
from scripts import sweep


def straight(slope=27.5, pedestal=14.0):
    return {t: slope * t + pedestal for t in sweep.INTERVALS_NS}


def test_straight_line_has_no_error():
    rows = sweep.table({"tt": straight()})
    assert len(rows) == 29
    assert max(abs(row[3]) for row in rows) < 1e-9
    assert max(abs(row[4]) for row in rows) < 1e-9


def test_point_between_chain_intervals_shows_against_the_chain_line():
    points = straight()
    points[25] += 4.0
    rows = {row[1]: row for row in sweep.table({"ss": points})}
    assert rows[25][4] == pytest.approx(4.0)
    assert 3.0 < rows[25][3] < 4.0
    assert rows[24][4] == pytest.approx(0.0)


def test_negative_error_keeps_its_sign():
    points = straight()
    points[7] -= 2.0
    rows = {row[1]: row for row in sweep.table({"ff": points})}
    assert rows[7][4] == pytest.approx(-2.0)


def test_missing_interval_fails():
    points = straight()
    del points[13]
    with pytest.raises(MeasurementError):
        sweep.table({"tt": points})


def test_deck_places_stop_one_interval_after_start():
    text = sweep.deck(0, (2, 9))
    start = re.search(r"Vstart start_src 0 pwl\((.*)\)", text).group(1).split()
    stop = re.search(r"Vfe fe_src 0 pwl\((.*)\)", text).group(1).split()
    assert start[2] == "300n" and stop[2] == "302n"
    assert start[10] == "700n" and stop[10] == "709n"
    assert "foreach interval 2 9" in text


def test_groups_cover_every_interval_once():
    flat = [t for group in sweep.groups() for t in group]
    assert flat == list(range(2, 31))


def recorded_command(monkeypatch, tmp_path, schematic):
    commands = []

    def run(command, **options):
        commands.append(command)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(sweep.subprocess, "run", run)
    sweep.simulate(tmp_path, "sweep_1", "ss_1p14V_0C", schematic=schematic)
    return commands[0]


def test_schematic_run_asks_signoff_for_the_schematic(monkeypatch, tmp_path):
    command = recorded_command(monkeypatch, tmp_path, schematic=True)
    assert command[:4] == ["signoff", "sim", str(tmp_path / "sweep.toml"), "sweep_1"]
    assert command[command.index("--corner") + 1] == "ss_1p14V_0C"
    assert "--schematic" in command


def test_default_run_keeps_the_layout(monkeypatch, tmp_path):
    assert "--schematic" not in recorded_command(monkeypatch, tmp_path, schematic=False)


def test_failed_run_is_reported_with_its_log(monkeypatch, tmp_path):
    monkeypatch.setattr(sweep.subprocess, "run", lambda command, **options: subprocess.CompletedProcess(command, 2))
    bench, corner, status, log = sweep.simulate(tmp_path, "sweep_0", "tt_1p20V_27C", schematic=True)
    assert status == 2 and log == tmp_path / "sweep_0_tt_1p20V_27C.log"
