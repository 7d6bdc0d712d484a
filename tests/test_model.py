"""Model tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Corner, ParameterError, charge_time, discharge_time, load, parse, period  # noqa: E402
from model.params import check, write  # noqa: E402

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def hand_values():
    return check(parse(open(os.path.join(CASES, "model_hand.txt")).read()))


def test_hand_computed_period():
    # window charge 5 pF * 0.35 V + 8 pF * 1 mV - 4 pF * 0.5 mV = 1.756 pC
    # charge: (400 nA * 200 ns - 1 fC + 1.756 pC) / 500 nA + 300 ns = 3.97 us
    # discharge: (500 nA * 300 ns + 2 fC + 1.756 pC) / 400 nA + 200 ns = 4.97 us
    corner = Corner.from_values(load(os.path.join(CASES, "model_hand.txt")))
    assert charge_time(corner) == pytest.approx(3.97e-6, rel=1e-9)
    assert discharge_time(corner) == pytest.approx(4.97e-6, rel=1e-9)
    assert period(corner) == pytest.approx(8.94e-6, rel=1e-9)


def test_first_order_period():
    values = hand_values()
    values.update(isrc_a=400e-9, isnk_a=400e-9, td_h_s=1e-30, td_l_s=1e-30,
                  vos_h_v=0.0, vos_l_v=0.0, qinj_h_c=0.0, qinj_l_c=0.0)
    corner = Corner.from_values(values)
    assert period(corner) == pytest.approx(2 * 5e-12 * 0.35 / 400e-9, rel=1e-9)


def test_swapped_thresholds_fail():
    values = hand_values()
    values.update(vth_v=0.40, vtl_v=0.75)
    with pytest.raises(ParameterError, match="V_TL"):
        check(values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        load(str(tmp_path / "absent.txt"))


def test_garbled_file_fails():
    with pytest.raises(ParameterError, match="isrc_a"):
        load(os.path.join(CASES, "model_garbled.txt"))


def test_missing_parameter_fails(tmp_path):
    path = tmp_path / "short.txt"
    text = open(os.path.join(CASES, "model_hand.txt")).read()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("td_l_s")))
    with pytest.raises(ParameterError, match="missing td_l_s"):
        load(str(path))


def test_line_without_value_fails():
    with pytest.raises(ParameterError, match="name = value"):
        parse("vth_v = 0.75\nvtl_v\n")


def test_written_file_reads_back(tmp_path):
    values = hand_values()
    path = str(tmp_path / "corner.txt")
    write(path, values, "round trip")
    assert load(path) == pytest.approx(values, rel=1e-8)
