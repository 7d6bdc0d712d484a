"""Clock measurement tests"""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import clock  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 3.0


def square(time, period, duty, start=0.0, vdd=VDD):
    """A clock with 1 ns edges that is low until start."""
    phase = np.mod(time - start, period) / period
    wave = np.where(phase < duty, vdd, 0.0)
    wave[time < start] = 0.0
    return wave


def write(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def grid(stop, step=1e-9):
    return np.arange(0, stop, step)


def write_freq_a(path, time, clk, idd=None, iref=None, lines=None, period_b=40e-6, length_b=130e-6):
    """A freq_a table: the clock, both currents, the four ripple nodes and RANGE, with a range B part appended."""
    zero = np.zeros_like(time)
    lines = lines or {}
    nodes = [lines.get(node, zero + level) for node, level in zip(clock.RIPPLE_NODES, (2.0, 0.7, 0.7, 0.4))]
    vectors = [clk, zero if idd is None else idd, zero if iref is None else iref, *nodes, lines.get("vdd", zero + VDD)]
    printed = [lines.get(node, zero + level) for node, level in zip(clock.PRINTED_NODES, (2.4, 0.9))]

    # switch to range B after the last sample, each other vector holding its last value and the
    # clock ending its cut phase 3 us later
    step = time[1] - time[0]
    time_b = time[-1] + step * np.arange(1, int(round(length_b / step)) + 1)
    clk_b = square(time_b, period_b, 0.5, start=time[-1] + 3e-6)
    if clk[-1] > VDD / 2:
        clk_b = VDD - clk_b
    vectors = [np.concatenate((clk, clk_b))] + [np.concatenate((v, np.full_like(time_b, v[-1]))) for v in vectors[1:]]
    printed = [np.concatenate((v, np.full_like(time_b, v[-1]))) for v in printed]
    control = np.concatenate((zero, np.full_like(time_b, VDD)))
    write(path / "freq_a.txt", np.concatenate((time, time_b)), *vectors, control, *printed)


# freq_a on a known clock and supply current
def test_freq_a_known_clock(tmp_path):
    time = grid(100e-6)
    clk = square(time, 10e-6, 0.4, start=5e-6)
    idd = np.full_like(time, -4e-6)
    iref = np.full_like(time, -0.8e-6)
    write_freq_a(tmp_path, time, clk, idd, iref)
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["freq_hz"]) == pytest.approx(100e3, rel=1e-3)
    assert float(values["duty_pct"]) == pytest.approx(40.0, abs=0.1)
    assert float(values["idd_ua"]) == pytest.approx(4.0, rel=1e-6)
    assert float(values["iref_ua"]) == pytest.approx(0.8, rel=1e-6)


# settling: the last measured period against the mean, for a steady and a lengthening clock
def clock_from_rises(time, rises, duty=0.5):
    wave = np.zeros_like(time)
    for rise, following in zip(rises, rises[1:]):
        wave[(time >= rise) & (time < rise + duty * (following - rise))] = VDD
    return wave


@pytest.mark.parametrize("measured, expected", [((10, 10, 10, 10), 0.0), ((9.6, 9.8, 9.9, 10.0), 17811.0)])
def test_freq_a_settling(tmp_path, measured, expected):
    time = grid(110e-6)
    rises = [5e-6 + 10e-6 * k for k in range(6)]
    for period in measured + (10,):
        rises.append(rises[-1] + period * 1e-6)
    write_freq_a(tmp_path, time, clock_from_rises(time, rises))
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["settle_ppm"]) == pytest.approx(expected, abs=0.02 * expected + 200)


# a slow first period must not enter the figure
def test_freq_a_starts_at_third_edge(tmp_path):
    time = grid(120e-6)
    clk = square(time, 10e-6, 0.5, start=30e-6)
    clk[(time > 5e-6) & (time < 20e-6)] = VDD
    write_freq_a(tmp_path, time, clk)
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["freq_hz"]) == pytest.approx(100e3, rel=1e-3)


def test_freq_a_too_few_periods(tmp_path):
    time = grid(50e-6)
    write_freq_a(tmp_path, time, square(time, 10e-6, 0.5, 5e-6))
    with pytest.raises(clock.MeasureError, match="rising CLK edges"):
        clock.freq_a(str(tmp_path), VDD)


# ripple counts the measured window alone, each line on its own
def test_freq_a_ripple(tmp_path):
    time = grid(120e-6)
    clk = square(time, 10e-6, 0.5, start=5e-6)
    start = 55e-6
    pbias = 2.0 + 1e-3 * np.sin(2 * np.pi * time / 10e-6)
    nbias = 0.7 + np.where((time > start + 22e-6) & (time < start + 23e-6), 3e-3, 0.0)
    nbias += np.where((time > 40e-6) & (time < 41e-6), 5e-3, 0.0)
    vth = 0.7 + np.where(time < 20e-6, 0.05, 0.0)
    vtl = 0.4 - np.where((time > start + 31e-6) & (time < start + 32e-6), 0.5e-3, 0.0)
    write_freq_a(tmp_path, time, clk, lines={"pbias": pbias, "nbias": nbias, "vth": vth, "vtl": vtl})
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["window_start_us"]) == pytest.approx(55.0, abs=0.01)
    assert float(values["ripple_pbias_mv"]) == pytest.approx(2.0, rel=1e-3)
    assert float(values["ripple_nbias_mv"]) == pytest.approx(3.0, rel=1e-3)
    assert float(values["ripple_vth_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(values["ripple_vtl_mv"]) == pytest.approx(0.5, rel=1e-3)
    assert float(values["ripple_bias_mv"]) == pytest.approx(3.0, rel=1e-3)


# a supply droop that pbias follows is no ripple, and a line still settling in the window is
def test_freq_a_ripple_droop_and_settling(tmp_path):
    time = grid(120e-6)
    clk = square(time, 10e-6, 0.5, start=5e-6)
    droop = np.where(np.mod(time - 5e-6, 10e-6) < 20e-9, -0.4e-3, 0.0)
    vdd = VDD + droop
    pbias = 2.0 + droop
    nbias = 0.7 + 0.5e-3 * np.exp(-(time - 55e-6) / 3e-6) * (time > 55e-6)
    write_freq_a(tmp_path, time, clk, lines={"pbias": pbias, "nbias": nbias, "vdd": vdd})
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["ripple_pbias_mv"]) < 0.002
    assert float(values["ripple_nbias_mv"]) == pytest.approx(0.5, rel=2e-3)


# threshold steps: the change of each threshold's 1 us mean across the CLK edges of the window
def test_freq_a_threshold_step(tmp_path):
    time = grid(120e-6)
    clk = square(time, 10e-6, 0.5, start=5e-6)
    vth = 0.75 + np.where(clk > VDD / 2, 2e-3, 0.0)
    vth[(time > 30e-6) & (time < 31e-6)] += 0.1
    write_freq_a(tmp_path, time, clk, lines={"vth": vth})
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["step_vth_mv"]) == pytest.approx(2.0, rel=1e-2)
    assert float(values["step_vtl_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(values["step_threshold_mv"]) == pytest.approx(2.0, rel=1e-2)


def test_edge_step_needs_room():
    time = grid(10e-6)
    with pytest.raises(clock.MeasureError, match="too close"):
        clock.edge_step(time, np.zeros_like(time), np.array([9.5e-6]), 1e-6)
    with pytest.raises(clock.MeasureError, match="no CLK edge"):
        clock.edge_step(time, np.zeros_like(time), np.array([]), 1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(clock.MeasureError, match="no waveform file"):
        clock.freq_a(str(tmp_path), VDD)


@pytest.mark.parametrize("name, measure", [("freq_a.txt", clock.freq_a), ("range.txt", clock.range_figures)])
def test_garbled_file(tmp_path, name, measure):
    shutil.copy(os.path.join(CASES, "garbled_wrdata.txt"), tmp_path / name)
    with pytest.raises(clock.MeasureError):
        measure(str(tmp_path), VDD)


def test_wrong_columns(tmp_path):
    time = grid(100e-6)
    write(tmp_path / "freq_a.txt", time, square(time, 10e-6, 0.5, 5e-6))
    with pytest.raises(clock.MeasureError, match="columns"):
        clock.freq_a(str(tmp_path), VDD)


# range: ratio and the shortest half period, with a runt in either order
def range_case(tmp_path, runt_at, high_length=0.0):
    time = grid(440e-6, 2e-9)
    control = np.where((time > 100e-6) & (time < 340e-6), VDD, 0.0)
    clk = np.where(time < 100e-6, square(time, 10e-6, 0.5, 5e-6), 0.0)
    b_part = (time >= 100e-6) & (time < 340e-6)
    clk[b_part] = square(time[b_part], 40e-6, 0.5, 100e-6)
    a_part = time >= 340e-6
    clk[a_part] = square(time[a_part], 10e-6, 0.5, 340e-6)
    if runt_at is not None:
        # keep only the first 2 us of this high phase
        clk[(time > runt_at + 2e-6) & (time < runt_at + high_length)] = 0.0
    write(tmp_path / "range.txt", time, clk, control)
    return dict(line.split(" = ") for line in clock.range_figures(str(tmp_path), VDD))


def test_range_ratio(tmp_path):
    values = range_case(tmp_path, None)
    assert float(values["freq_b_hz"]) == pytest.approx(25e3, rel=1e-3)
    assert float(values["ratio_ba"]) == pytest.approx(0.25, rel=1e-3)
    assert float(values["min_half_ratio"]) == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("runt_at, high_length", [(360e-6, 5e-6), (140e-6, 20e-6)])
def test_range_runt_found_in_either_range(tmp_path, runt_at, high_length):
    values = range_case(tmp_path, runt_at, high_length)
    assert float(values["min_half_ratio"]) < 0.5


# drift picks the widest span whatever the order of temperatures
@pytest.mark.parametrize("order", [1, -1])
def test_drift_box(tmp_path, order):
    time = grid(100e-6)
    for k, temp in enumerate(clock.DRIFT_TEMPERATURES):
        freq = 100e3 * (1 + order * 50e-6 * (temp - 27))
        write(tmp_path / f"drift_{temp}", time, square(time, 1 / freq, 0.5, 5e-6))
    values = dict(line.split(" = ") for line in clock.drift(str(tmp_path), VDD))
    assert float(values["tc_ppm_per_c"]) == pytest.approx(50, rel=0.02)


def write_supply(path, time, levels, period_of):
    """A supply table: each level from its start time, RANGE high where asked, the clock restarting 1 us later."""
    supply = np.zeros_like(time)
    control = np.zeros_like(time)
    clk = np.zeros_like(time)
    for k, (start, level, high) in enumerate(levels):
        stop = levels[k + 1][0] if k + 1 < len(levels) else time[-1] + 1
        part = (time >= start) & (time < stop)
        supply[part] = level
        control[part] = level * high
        clk[part] = square(time[part], period_of(k, level, high), 0.5, start + 1e-6, level)
    write(path / "supply.txt", time, clk, supply, control)


# supply: the worse of both ranges is reported
@pytest.mark.parametrize("worse", ["a", "b"])
def test_supply_worse_range(tmp_path, worse):
    def period_of(k, level, high):
        slope = 0.02 if (worse == "b") == bool(high) else 0.005
        return (10e-6 if not high else 40e-6) / (1 + slope * (level - 3.0))

    levels = [(0, 3.0, 0), (150e-6, 2.7, 0), (250e-6, 3.3, 0), (350e-6, 3.3, 1), (600e-6, 3.0, 1), (850e-6, 2.7, 1)]
    write_supply(tmp_path, grid(1200e-6, 2e-9), levels, period_of)
    values = dict(line.split(" = ") for line in clock.supply_levels(str(tmp_path)))
    assert float(values["sens_pct_per_v"]) == pytest.approx(2.0, rel=0.05)
    assert float(values[f"sens_{worse}_pct_per_v"]) == pytest.approx(2.0, rel=0.05)


# supply: the start at the corner's own level is not taken for that level's step
def test_supply_skips_start_at_own_level(tmp_path):
    def period_of(k, level, high):
        return (10e-6 if not high else 40e-6) * (0.9 if k == 0 else 1.0)

    levels = [(0, 3.0, 0), (74e-6, 2.7, 0), (140e-6, 3.0, 0), (205e-6, 3.3, 0), (270e-6, 3.3, 1),
              (480e-6, 3.0, 1), (690e-6, 2.7, 1)]
    write_supply(tmp_path, grid(900e-6, 2e-9), levels, period_of)
    values = dict(line.split(" = ") for line in clock.supply_levels(str(tmp_path)))
    assert float(values["freq_a_30_hz"]) == pytest.approx(100e3, rel=1e-3)
    assert float(values["sens_pct_per_v"]) == pytest.approx(0.0, abs=0.05)


# startup: the first period within 5% of the settled one, after a slow start
def test_startup_time(tmp_path):
    for name, period, stop in (("a", 10e-6, 150e-6), ("b", 40e-6, 400e-6)):
        time = grid(stop, 4e-9)
        clk = square(time, period, 0.5, 30e-6)
        # the second rise is missing, so the first good edge is the third
        clk[(time >= 30e-6 + period - 1e-9) & (time < 30e-6 + 1.5 * period)] = 0.0
        write(tmp_path / f"startup_{name}.txt", time, clk)
    values = dict(line.split(" = ") for line in clock.startup(str(tmp_path), VDD))
    assert float(values["osc_a_us"]) == pytest.approx(60.0, abs=0.1)
    assert float(values["osc_b_us"]) == pytest.approx(150.0, abs=0.1)
    assert float(values["osc_us"]) == pytest.approx(150.0, abs=0.1)


def test_main_reports_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert clock.main(["clock.py", "freq_a"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


# supply: a level crossed during a ramp does not break the longest steady stretch
def test_longest_run_skips_a_brief_pass():
    time = np.arange(10.0)
    mask = np.array([1, 1, 1, 0, 0, 1, 0, 0, 0, 0], dtype=bool)
    assert clock.longest_run(time, mask) == (0.0, 2.0)
    assert clock.longest_run(time, mask[::-1]) == (7.0, 9.0)
    assert clock.longest_run(time, np.zeros(10, dtype=bool)) == (None, None)


# ratio: one switch from range A to range B at the end of the freq_a run
def ratio_case(tmp_path, period_a, period_b, first_low=True, stop=110e-6):
    time = grid(stop, 2e-9)
    write_freq_a(tmp_path, time, square(time, period_a, 0.5, 5e-6), period_b=period_b)
    if not first_low:
        table = np.loadtxt(tmp_path / "freq_a.txt")
        control = 2 * (len(clock.RIPPLE_NODES) + 5) - 1
        table[:, control] = VDD - table[:, control]
        np.savetxt(tmp_path / "freq_a.txt", table)
    return dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))


# the switch falls in a high phase at 110 us and in a low phase at 113 us
@pytest.mark.parametrize("stop", [110e-6, 113e-6])
@pytest.mark.parametrize("period_b", [40e-6, 20e-6])
def test_ratio_known(tmp_path, period_b, stop):
    values = ratio_case(tmp_path, 10e-6, period_b, stop=stop)
    assert float(values["freq_hz"]) == pytest.approx(100e3, rel=1e-3)
    assert float(values["freq_b_hz"]) == pytest.approx(1 / period_b, rel=1e-3)
    assert float(values["ratio_ba"]) == pytest.approx(10e-6 / period_b, rel=1e-3)


def test_ratio_needs_range_a_first(tmp_path):
    with pytest.raises(clock.MeasureError, match="RANGE must start low"):
        ratio_case(tmp_path, 10e-6, 40e-6, first_low=False)


def test_ratio_too_few_range_b_periods(tmp_path):
    with pytest.raises(clock.MeasureError, match="CLK edges after the range switch, 3 needed"):
        ratio_case(tmp_path, 10e-6, 200e-6)


# shortest period after EN: a long first period passes, short ones are caught
def test_freq_a_long_first_period_passes(tmp_path):
    time = grid(140e-6)
    clk = square(time, 10e-6, 0.5, start=20e-6)
    clk[(time >= 20e-6) & (time < 35e-6)] = 0.0
    clk[(time >= 20e-6) & (time < 27.5e-6)] = VDD
    write_freq_a(tmp_path, time, clk)
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["min_period_ratio"]) == pytest.approx(1.0, abs=0.01)


def test_freq_a_fast_start_is_caught(tmp_path):
    time = grid(140e-6)
    clk = np.where(time < 15e-6, square(time, 3e-6, 0.5, start=3e-6), square(time, 10e-6, 0.5, start=15e-6))
    write_freq_a(tmp_path, time, clk)
    values = dict(line.split(" = ") for line in clock.freq_a(str(tmp_path), VDD))
    assert float(values["min_period_ratio"]) == pytest.approx(0.3, abs=0.01)


def test_startup_short_period_in_range_b(tmp_path):
    for name, period, stop in (("a", 10e-6, 150e-6), ("b", 40e-6, 400e-6)):
        time = grid(stop, 4e-9)
        clk = square(time, period, 0.5, 30e-6)
        if name == "b":
            # a runt period of 8 us ahead of the first whole one
            clk[(time >= 10e-6) & (time < 14e-6)] = VDD
            clk[(time >= 18e-6) & (time < 22e-6)] = VDD
        write(tmp_path / f"startup_{name}.txt", time, clk)
    values = dict(line.split(" = ") for line in clock.startup(str(tmp_path), VDD))
    assert float(values["min_period_a_ratio"]) == pytest.approx(1.0, abs=0.01)
    assert float(values["min_period_b_ratio"]) == pytest.approx(0.2, abs=0.01)
    assert float(values["min_period_ratio"]) == pytest.approx(0.2, abs=0.01)


# enable_toggle: EN falls in a high phase, the phase ends, CLK restarts after EN rises
def toggle_case(tmp_path, off=63e-6, cut=None, stop_lead=0.0):
    time = grid(260e-6, 4e-9)
    on = 100e-6
    clk = np.where(time < off, square(time, 10e-6, 0.5, start=10e-6), 0.0)
    end_high = 65e-6 if cut is None else off + cut
    clk[(time >= 60e-6) & (time < end_high)] = VDD
    restart = time >= on + 40e-6
    clk[restart] = square(time[restart], 10e-6, 0.5, start=on + 45e-6)
    clk[(time >= on + 40e-6) & (time < on + 47.5e-6)] = VDD
    en = np.where((time > 1e-6) & ((time < off) | (time > on)), VDD, 0.0)
    stop = np.where((time > end_high - stop_lead) & (time < on), VDD, 0.0)
    stop[time < 1e-6] = VDD
    write(tmp_path / "enable_toggle.txt", time, clk, en, stop)
    return dict(line.split(" = ") for line in clock.enable_toggle(str(tmp_path), VDD))


def test_enable_toggle_clean(tmp_path):
    values = toggle_case(tmp_path)
    assert float(values["half_period_us"]) == pytest.approx(5.0, rel=1e-3)
    assert float(values["cut_high_ratio"]) == pytest.approx(1.0, abs=0.01)
    assert float(values["restart_us"]) == pytest.approx(40.0, abs=0.01)
    assert float(values["min_half_ratio"]) == pytest.approx(1.0, abs=0.01)


def test_enable_toggle_runt(tmp_path):
    values = toggle_case(tmp_path, cut=1e-6)
    assert float(values["cut_high_ratio"]) == pytest.approx(0.8, abs=0.01)
    assert float(values["min_half_ratio"]) == pytest.approx(0.8, abs=0.01)


def test_enable_toggle_en_in_low_phase(tmp_path):
    with pytest.raises(clock.MeasureError, match="outside a high phase"):
        toggle_case(tmp_path, off=57e-6)


def test_enable_toggle_early_stop(tmp_path):
    with pytest.raises(clock.MeasureError, match="stop rose before CLK fell"):
        toggle_case(tmp_path, stop_lead=2e-6)


def test_enable_toggle_missing_column(tmp_path):
    time = grid(100e-6)
    write(tmp_path / "enable_toggle.txt", time, square(time, 10e-6, 0.5), time * 0)
    with pytest.raises(clock.MeasureError, match="columns"):
        clock.enable_toggle(str(tmp_path), VDD)


# slow supply ramp: the clock follows the supply, and the level comes from the file
def ramp_case(tmp_path, clk_start, runt=False):
    time = grid(1.2e-3, 20e-9)
    vdd = np.minimum(time / 1e-3, 1.0) * 2.7
    clk = square(time, 10e-6, 0.5, clk_start, vdd=1.0) * vdd
    if runt:
        # cut the first high phase, which makes the first period 4 us long
        clk[(time >= clk_start + 2e-6) & (time < clk_start + 4e-6)] = 0.0
    write(tmp_path / "supply_ramp.txt", time, clk, vdd)
    return dict(line.split(" = ") for line in clock.slow_ramp(str(tmp_path / "supply_ramp.txt")))


def test_slow_ramp_known(tmp_path):
    values = ramp_case(tmp_path, 1.03e-3)
    assert float(values["osc_us"]) == pytest.approx(1040, abs=0.5)
    assert float(values["supply_up_us"]) == pytest.approx(999, abs=1)
    assert float(values["vdd_first_rise_v"]) == pytest.approx(2.7, abs=1e-3)
    assert float(values["min_period_ratio"]) == pytest.approx(1.0, abs=0.01)


def test_slow_ramp_start_on_the_ramp(tmp_path):
    values = ramp_case(tmp_path, 0.8e-3)
    assert float(values["vdd_first_rise_v"]) == pytest.approx(2.16, abs=0.01)
    assert float(values["osc_us"]) < 1000


def test_slow_ramp_runt_is_caught(tmp_path):
    values = ramp_case(tmp_path, 1.03e-3, runt=True)
    assert float(values["min_period_ratio"]) < 0.9


def test_slow_ramp_dead_clock(tmp_path):
    time = grid(1.2e-3, 20e-9)
    write(tmp_path / "supply_ramp.txt", time, np.zeros_like(time), np.minimum(time / 1e-3, 1.0) * 2.7)
    with pytest.raises(clock.MeasureError, match="rising CLK edges"):
        clock.slow_ramp(str(tmp_path / "supply_ramp.txt"))


# supply bench: the slow-ramp figures come first, named apart from the level figures
def test_supply_reports_ramp_and_levels(tmp_path):
    ramp_case(tmp_path, 1.03e-3)
    levels = [(0, 3.0, 0), (150e-6, 2.7, 0), (250e-6, 3.3, 0), (350e-6, 3.3, 1), (600e-6, 3.0, 1), (850e-6, 2.7, 1)]
    write_supply(tmp_path, grid(1200e-6, 2e-9), levels, lambda k, level, high: 40e-6 if high else 10e-6)
    lines = clock.supply(str(tmp_path), VDD)
    names = [line.split(" = ")[0] for line in lines]
    assert names[:4] == ["ramp_osc_us", "ramp_supply_up_us", "ramp_vdd_first_rise_v", "ramp_min_period_ratio"]
    assert float(dict(line.split(" = ") for line in lines)["ramp_osc_us"]) == pytest.approx(1040, abs=0.5)
    assert "sens_pct_per_v" in names
