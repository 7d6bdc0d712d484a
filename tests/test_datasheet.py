"""Datasheet table tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import datasheet_table  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
vdd = 3.0

[[spec]]
name = "freq_a_typ"
figure = "freq_a.freq_hz"
min = 95e3
max = 105e3
unit = "Hz"
corners = ["tt"]
about = "range A frequency at typical"

[[spec]]
name = "ratio_mismatch"
figure = "freq_a.ratio_ba"
samples = 30
statistic = "3sigma"
min = 0.2425
max = 0.2575
corners = ["tt"]

[[spec]]
name = "tcap_slope_hot"
figure = "tcap_cv.slope_hot_ppm_per_c"
min = 2650
max = 3410
unit = "ppm/C"
about = "rise of Ceff from 27 to 85 C"

[[spec]]
name = "model_error"
figure = "model.freq_error_pct"
max = 1.0
unit = "%"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| range A frequency at typical | at least 95000, at most 105000 | 96341 | Hz | tt | 96341 | 96341 | met on the schematic |
| ratio_mismatch | at least 0.2425, at most 0.2575 | 0.254 |  | tt | 0.2474 | 0.254 | met on the schematic |
| rise of Ceff from 27 to 85 C | at least 2650, at most 3410 | 3406.8 | ppm/C | ss_cold | 2908.5 | 3406.8 | missed on the schematic |
| model_error | at most 1 |  | % |  |  |  | not measured |
"""

VALUES = """row,where,value,unit,netlist
freq_a_typ,tt,96340.7,Hz,schematic
ratio_mismatch,"tt, 3sigma of 30 samples",0.2473543,,schematic
ratio_mismatch,"tt, 3sigma of 30 samples",0.2539912,,schematic
tcap_slope_hot,ff_hot,2908.48,ppm/C,schematic
tcap_slope_hot,tt,3258.32,ppm/C,schematic
tcap_slope_hot,ss_cold,3406.76,ppm/C,schematic
"""


def make_run(root, values=VALUES):
    """A run folder with a whole-circuit bench on one extracted leaf and a block bench on a schematic."""
    (root / "limits.toml").write_text(LIMITS)
    (root / "himosc.toml").write_text(f'include = "{root / "limits.toml"}"\n')
    (root / "pending").write_text("# open items\nhimosc:spec:tcap_slope_hot   the slope sits at its edge\n")
    run = root / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "himosc_comparator.spice").write_text("")
    (run / "netlists" / "himosc_tcap.schematic.spice").write_text("")
    for bench, cells in (("freq_a", ["himosc_comparator", "himosc_tcap"]), ("tcap_cv", ["himosc_tcap"])):
        folder = run / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    (run / "spec" / "table.md").write_text(TABLE)
    (run / "spec" / "values.csv").write_text(values)
    return run


def rows_of(lines):
    """Cells of each row of the first list-table, by its first cell."""
    rows, current = {}, None
    for line in lines:
        if line.startswith(".. list-table::") and rows:
            break
        if line.startswith("   * - "):
            current = [line[7:]]
            rows[current[0]] = current
        elif line.startswith("     -") and current is not None:
            current.append(line[7:])
    return rows


def build(root, run):
    return datasheet_table.build(str(run), "abc1234", str(root / "himosc.toml"), str(root / "pending"))


# figures land in their corner columns, scaled to the limit's unit
def test_known_table(tmp_path):
    run = make_run(tmp_path)
    rows = rows_of(build(tmp_path, run))
    assert rows["``freq_a_typ``"] == ["``freq_a_typ``", "95 to 105 kHz", "96.34", "not judged", "not judged",
                                     "schematic, comparator extracted", "freq_a", "met"]
    assert rows["``ratio_mismatch``"][1:5] == ["0.2425 to 0.2575", "0.2474 to 0.254", "not judged", "not judged"]
    assert rows["``ratio_mismatch``"][6] == "freq_a, 30 mismatch samples, 3sigma"
    assert rows["``tcap_slope_hot``"][1:8] == ["2650 to 3410 ppm/C", "3258", "3407", "2908", "schematic",
                                               "tcap_cv", "missed, pending"]
    assert rows["``model_error``"][5:8] == ["model", "model", "not measured"]


# the corner columns follow the place, whatever the order of the file
def test_corner_order(tmp_path):
    lines = VALUES.splitlines()
    shuffled = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    run = make_run(tmp_path, shuffled)
    rows = rows_of(build(tmp_path, run))
    assert rows["``tcap_slope_hot``"][2:5] == ["3258", "3407", "2908"]
    assert rows["``ratio_mismatch``"][2] == "0.2474 to 0.254"


def test_missing_values(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet_table.TableError, match="no values file"):
        build(tmp_path, run)


@pytest.mark.parametrize("values, message", [
    ("row,where,value\nfreq_a_typ,tt,96340.7\n", "columns"),
    ("row,where,value,unit,netlist\nfreq_a_typ,tt,fast,Hz,schematic\n", "no number"),
    ("row,where,value,unit,netlist\nfreq_a_typ,slow_hot,96340.7,Hz,schematic\n", "unknown corner"),
    ("row,where,value,unit,netlist\nfreq_b_typ,tt,24135.1,Hz,schematic\n", "does not hold"),
])
def test_garbled_values(tmp_path, values, message):
    run = make_run(tmp_path, values)
    with pytest.raises(datasheet_table.TableError, match=message):
        build(tmp_path, run)


def test_garbled_table(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "table.md").write_text("Row, Limit\nfreq_a_typ, 95 to 105\n")
    with pytest.raises(datasheet_table.TableError, match="no Markdown table"):
        build(tmp_path, run)
