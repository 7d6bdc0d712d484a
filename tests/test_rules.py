"""Own layout rule tests"""

import os
import subprocess
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")


def build(path, boxes):
    """Write a one-cell GDS of boxes given in um as (layer, datatype, x0, y0, x1, y1)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, datatype, *corners in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(1, 0, x, y, x + 1, y + 1), (14, 0, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (6, 0, x + 0.4, y + 0.4, x + 0.56, y + 0.56)]


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


# LU.b: distance from N+ to a contacted substrate tie
@pytest.mark.parametrize("gap, fails", [(10, False), (19, False), (21, True), (40, True)])
def test_latchup_distance(tmp_path, gap, fails):
    gds = build(tmp_path / "lu.gds", [(1, 0, 0, 0, 1, 1)] + tie(gap + 1, 0))
    result = run("latchup", gds)
    assert result.returncode == (1 if fails else 0), result.stdout


def test_latchup_every_part_of_a_long_strip(tmp_path):
    gds = build(tmp_path / "lu.gds", [(1, 0, 0, 0, 50, 1)] + tie(-3, 0))
    result = run("latchup", gds)
    assert result.returncode == 1 and "fault at" in result.stdout


def test_latchup_tie_without_contact_is_no_tie(tmp_path):
    gds = build(tmp_path / "lu.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 5, 0, 6, 1), (14, 0, 4.8, -0.2, 6.2, 1.2)])
    assert run("latchup", gds).returncode == 1


def test_latchup_inside_well_is_not_measured(tmp_path):
    gds = build(tmp_path / "lu.gds", [(1, 0, 0, 0, 1, 1), (1, 0, 60, 0, 61, 1), (31, 0, 59, 0 - 1, 62, 2)] + tie(-5, 0))
    assert run("latchup", gds).returncode == 0


def test_latchup_nothing_to_measure(tmp_path):
    gds = build(tmp_path / "lu.gds", [(8, 0, 0, 0, 1, 1)])
    result = run("latchup", gds)
    assert result.returncode == 2 and "nothing to measure" in result.stdout


# wide-metal spacing
@pytest.mark.parametrize("layer, width, space, run_um, fails", [
    (8, 0.50, 0.20, 5.0, True),
    (8, 0.50, 0.23, 5.0, False),
    (8, 0.50, 0.20, 0.8, False),
    (8, 0.25, 0.20, 5.0, False),
    (10, 0.50, 0.23, 5.0, True),
    (30, 0.50, 0.25, 5.0, False),
    (67, 0.50, 0.23, 5.0, True),
    (50, 12.0, 0.50, 12.0, True),
    (50, 12.0, 0.50, 8.0, False),
    (134, 6.0, 4.0, 60.0, True),
    (134, 6.0, 4.0, 40.0, False),
])
def test_wide_spacing(tmp_path, layer, width, space, run_um, fails):
    line = (layer, 0, 0, 0, run_um, width)
    neighbour = (layer, 0, 0, width + space, run_um, 2 * width + space)
    gds = build(tmp_path / "ws.gds", [line, neighbour])
    result = run("wide-spacing", gds)
    assert result.returncode == (1 if fails else 0), result.stdout


def test_wide_spacing_rule_named(tmp_path):
    gds = build(tmp_path / "ws.gds", [(10, 0, 0, 0, 5, 0.5), (10, 0, 0, 0.7, 5, 1.0)])
    assert "M2.e probe: fault" in run("wide-spacing", gds).stdout


# inputs that must fail
def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    for check in ("latchup", "wide-spacing"):
        result = run(check, str(path))
        assert result.returncode == 2, result.stdout


def test_missing_gds(tmp_path):
    assert run("latchup", str(tmp_path / "none.gds")).returncode == 2


def test_missing_cell(tmp_path):
    gds = build(tmp_path / "ws.gds", [(8, 0, 0, 0, 1, 1)])
    result = run("wide-spacing", gds, "other")
    assert result.returncode == 2 and "no cell other" in result.stdout


def test_far_n_plus_returns_region(tmp_path):
    layout, cell = rules.load(build(tmp_path / "lu.gds", [(1, 0, 0, 0, 1, 1)] + tie(30, 0)))
    n_plus, far = rules.far_n_plus(layout, cell)
    assert n_plus.count() == 1 and far.count() == 1
