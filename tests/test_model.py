"""Model tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Corner, ParameterError, charge_time, discharge_time, load, parse, period  # noqa: E402
from model.blocks import SimulationError, crossing, integral, read_table, settled_frequency, switched  # noqa: E402
from model.noise import charge_error  # noqa: E402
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



# measurement helpers of the model's decks
def test_crossing_is_interpolated_and_directed():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossing(time, value, 0.25, True) == pytest.approx(0.25)
    assert crossing(time, value, 0.25, False) == pytest.approx(1.75)
    assert crossing(time, value, 0.25, True, after=1.0) == pytest.approx(2.25)
    with pytest.raises(SimulationError):
        crossing(time, value, 2.0, True)


def test_switched_takes_the_last_sample_before_the_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert switched(time, np.array([1.0, 1.0, 0.0, 0.0]), False) == pytest.approx(1.0)
    assert switched(time, np.array([0.0, 0.0, 0.0, 1.0]), True) == pytest.approx(2.0)
    with pytest.raises(SimulationError, match="never rises"):
        switched(time, np.zeros(4), True)
    with pytest.raises(SimulationError, match="never falls"):
        switched(time, np.array([0.0, 1.0, 1.0, 1.0]), False)


def test_integral_takes_partial_intervals():
    time = np.linspace(0, 1, 11)
    assert integral(time, 3 * time ** 0, 0.25, 0.75) == pytest.approx(1.5)
    assert integral(time, time, 0.0, 1.0) == pytest.approx(0.5)


def test_settled_frequency_uses_third_to_fifth_edge():
    # rising edges at 1, 2, 3, 4.5 and 6.5 us: the two measured periods are 1.5 and 2 us
    edges = [1e-6, 2e-6, 3e-6, 4.5e-6, 6.5e-6]
    time = np.linspace(0, 7e-6, 7001)
    clock = np.zeros_like(time)
    for start, stop in zip(edges, edges[1:] + [7e-6]):
        clock[(time >= start) & (time < start + 0.4 * (stop - start))] = 3.0
    result = settled_frequency(time, clock, 3.0)
    assert result["freq_hz"] == pytest.approx(1 / 1.75e-6, rel=1e-3)
    assert result["settle_pct"] == pytest.approx(100 * (2.0 / 1.5 - 1), rel=1e-2)
    with pytest.raises(SimulationError, match="rising CLK edges"):
        settled_frequency(time[time < 5e-6], clock[time < 5e-6], 3.0)


def test_white_current_noise_charge():
    # a flat one-sided density S over a time T adds a charge variance of S T / 2
    frequency = np.logspace(0, 9, 20001)
    psd = np.full_like(frequency, 1e-26)
    assert charge_error(frequency, psd, 5e-6) == pytest.approx(1e-26 * 5e-6 / 2, rel=0.02)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.txt").write_text("0 1 0 2\n1e-6 nan 1e-6 3\n")
    with pytest.raises(SimulationError):
        read_table(str(tmp_path), "table.txt", 2)
    with pytest.raises(SimulationError, match="no waveform file"):
        read_table(str(tmp_path), "absent.txt", 1)
