"""Core extraction tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import core_extraction  # noqa: E402

NETLIST = """.subckt himosc_core vcap VSS q
X0 vcap VSS vcap vcap sg13_hv_pmos w=10u l=10u
X1 vcap VSS vcap vcap sg13_hv_pmos w=10u l=10u
X2 VSS vcap VSS VSS sg13_hv_nmos w=10u l=10u
X3 q vcap VSS VSS sg13_hv_nmos w=2u l=0.45u
C0 vcap VSS 300f
C1 vcap q 2f
.ends
"""


def test_gate_area_taken_from_vcap_only():
    print("three 10/10 um capacitor devices, one input device on vcap")
    out, devices, removed, before, after = core_extraction.own_extraction(NETLIST.splitlines(True))
    assert devices == 3
    assert removed == pytest.approx(3 * 100 * 87.433e-18)
    assert before == pytest.approx(300e-15)
    assert after == pytest.approx(300e-15 - 3 * 100 * 87.433e-18)
    assert "C1 vcap q 2f" in "".join(out)
    assert sum(1 for line in out if line.startswith("C0 vcap VSS ")) == 1


def test_netlist_without_capacitor_devices_fails():
    lines = [line for line in NETLIST.splitlines(True) if not line.startswith(("X0", "X1", "X2"))]
    with pytest.raises(core_extraction.ExtractionError, match="no capacitor device"):
        core_extraction.own_extraction(lines)


def test_more_gate_area_than_extracted_fails():
    lines = [line.replace("300f", "20f") for line in NETLIST.splitlines(True)]
    with pytest.raises(core_extraction.ExtractionError, match="more than"):
        core_extraction.own_extraction(lines)


def test_scale_letters():
    assert core_extraction.value("1.5p") == pytest.approx(1.5e-12)
    assert core_extraction.value("2meg") == pytest.approx(2e6)
    assert core_extraction.value("3e-15") == pytest.approx(3e-15)


MERGE = """.subckt cell a b g VSS
X0 a g b VSS sg13_hv_nmos ad=1p as=2p pd=4u ps=6u w=2u l=4u
X1 b g a VSS sg13_hv_nmos ad=3p as=1p pd=5u ps=3u w=2u l=4u
X2 VSS VSS VSS VSS sg13_hv_nmos ad=1p as=1p pd=4u ps=4u w=2u l=4u
X3 a g b VSS sg13_hv_nmos ad=0 as=0 pd=0 ps=0 w=2u l=4u
X4 a g b VSS sg13_hv_nmos ad=1p as=2p pd=4u ps=6u w=2u l=2u
C0 a VSS 1f
.ends
"""


def test_dummies_dropped_and_parallel_devices_merged():
    print("two parallel devices either way round, a dummy, a zero-area twin and a shorter twin")
    out, dummies, merged = core_extraction.merge_parallel(MERGE.splitlines(True))
    assert dummies == 1 and merged == 1
    devices = {line.split()[0]: line.split() for line in out if line.startswith("X")}
    assert sorted(devices) == ["X0", "X3", "X4"]
    size = core_extraction.parameters(devices["X0"][6:])
    assert size["m"] == "2"
    # X1 runs the other way round, so its as is X0's ad side
    assert core_extraction.value(size["ad"]) == pytest.approx(1e-12)
    assert core_extraction.value(size["as"]) == pytest.approx(2.5e-12)
    assert core_extraction.value(size["ps"]) == pytest.approx(5.5e-6)
    assert "C0 a VSS 1f" in "".join(out)


def test_device_with_m_is_refused():
    lines = [line.replace("l=2u", "l=2u m=2") for line in MERGE.splitlines(True)]
    with pytest.raises(core_extraction.ExtractionError, match="already has m"):
        core_extraction.merge_parallel(lines)
