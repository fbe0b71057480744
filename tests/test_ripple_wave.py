import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import ripple_wave  # noqa: E402


def level_at(points, time):
    level = points[0][1]
    for when, value in points:
        if when <= time:
            level = value
    return level


def test_committed_wave_is_the_generator_output(tmp_path):
    out = tmp_path / "wave.spice"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "ripple_wave.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "benches" / "ripple_wave.spice").read_text()


def test_placed_edges_have_their_polarity():
    points = ripple_wave.wave()
    assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:]))
    placed = [shot for shot in ripple_wave.shots() if shot[2] is not None]
    assert len(placed) == 16
    for start, _, offset, polarity in placed:
        edge = start + offset
        before = level_at(points, edge - 1e-9)
        after = level_at(points, edge + 1e-9)
        assert after == pytest.approx(polarity * ripple_wave.AMPLITUDE)
        assert before == pytest.approx(-polarity * ripple_wave.AMPLITUDE)


def test_square_wave_keeps_5_mhz_around_each_shot():
    points = ripple_wave.wave()
    edges = [earlier[0] for earlier, later in zip(points, points[1:]) if later[1] != earlier[1]]
    for start, _, offset, _ in ripple_wave.shots():
        if offset is None:
            continue
        inside = [edge for edge in edges if start - 40e-9 < edge < start + 340e-9]
        assert len(inside) >= 3
        gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
        assert gaps == pytest.approx([ripple_wave.HALF_PERIOD] * len(gaps), abs=1e-12)


def test_clean_shot_has_no_ripple():
    points = ripple_wave.wave()
    start = ripple_wave.shots()[0][0]
    for when in range(int((start - 40e-9) * 1e10), int((start + 340e-9) * 1e10), 10):
        assert level_at(points, when * 1e-10) == 0
