"""Clock measurements"""

import math
import os
import sys

import numpy as np

FIRST_EDGE = 3
START_BUDGET = 50e-6


class MeasureError(Exception):
    pass


def read_columns(path, names, min_rows=2):
    """Read an ngspice wrdata file whose vectors share one time base."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a waveform table: {error}") from None
    if data.shape[0] < min_rows:
        raise MeasureError(f"{path} has {data.shape[0]} rows, {min_rows} needed")
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected")
    time = data[:, 0]
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], time):
            raise MeasureError(f"{path} holds vectors on different time bases")
    if not np.all(np.diff(time) >= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} has a broken time axis or values")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, value, level, rising):
    """Times at which the value crosses the level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, clock, vdd):
    """Rising and falling edges at half supply, each falling edge after the first rise."""
    rises = crossings(time, clock, vdd / 2, True)
    falls = crossings(time, clock, vdd / 2, False)
    if len(rises):
        falls = falls[falls > rises[0]]
    return rises, falls


def whole_periods(rises, falls, count, first=FIRST_EDGE, after=0.0):
    """The count whole periods that start at the first-th rising edge after a time."""
    rises = rises[rises > after]
    need = first + count
    if len(rises) < need:
        raise MeasureError(f"only {len(rises)} rising CLK edges after {after * 1e6:.3f} us, {need} needed")
    start, stop = rises[first - 1], rises[first - 1 + count]
    high = 0.0
    for k in range(first - 1, first - 1 + count):
        fall = falls[(falls > rises[k]) & (falls < rises[k + 1])]
        if len(fall) != 1:
            raise MeasureError(f"period from {rises[k] * 1e6:.3f} us has {len(fall)} falling edges")
        high += fall[0] - rises[k]
    return start, stop, high / (stop - start)


def average(time, value, start, stop):
    """Mean of a sampled signal over a window, by the trapezoidal rule."""
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(points_v, points_t) / (stop - start)


def half_periods(rises, falls, after):
    """Every whole high and low phase that starts after a time, in order."""
    marks = sorted([(t, 1) for t in rises if t > after] + [(t, 0) for t in falls if t > after])
    return [(b[0] - a[0], a[1]) for a, b in zip(marks, marks[1:])]


def peak_to_peak(time, value, start, stop):
    """Peak-to-peak swing of a sampled signal over a window, ends interpolated."""
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    points = np.concatenate((ends, inside))
    return points.max() - points.min()


def fmt(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return f"{name} = {value:.6g}"


def settled_periods(rises, falls, count):
    """Whole periods from the first rising edge past both the third edge and the start-up budget."""
    if len(rises) < FIRST_EDGE:
        raise MeasureError(f"only {len(rises)} rising CLK edges, {FIRST_EDGE + count} needed")
    return whole_periods(rises, falls, count, first=1, after=max(START_BUDGET, rises[FIRST_EDGE - 2]))


RIPPLE_NODES = ("pbias", "nbias", "vth", "vtl")
PRINTED_NODES = ("pcasc", "ncasc")


STEP_SPAN = 1e-6


def edge_step(time, value, edges, span):
    """Largest change of a signal's mean over a span before and after each edge."""
    if len(edges) == 0:
        raise MeasureError("no CLK edge to take a threshold step at")
    if edges[0] - span < time[0] or edges[-1] + span > time[-1]:
        raise MeasureError("a CLK edge lies too close to the end of the record for its threshold step")
    return max(abs(average(time, value, edge, edge + span) - average(time, value, edge - span, edge))
               for edge in edges)


def shortest_period(rises, settled):
    """Shortest whole period from the first rising edge on, over the settled period."""
    if len(rises) < 2 or not settled > 0:
        raise MeasureError("no whole CLK period to compare")
    return np.diff(rises).min() / settled


def freq_a(folder, vdd, count=4):
    """Range A frequency, duty, currents, bias line ripple and threshold steps over one window, then the ratio to range B."""
    time, wave = read_columns(os.path.join(folder, "freq_a.txt"),
                              ["clk", "idd", "iref", *RIPPLE_NODES, "vdd", "range", *PRINTED_NODES])
    rises, falls = edges(time, wave["clk"], vdd)
    spans = split_by_level(time, wave["range"], vdd)
    if len(spans) != 2 or spans[0][2] or not spans[1][2]:
        raise MeasureError("RANGE must start low and rise once")
    switch = spans[1][0]
    rises_a = rises[rises < switch]
    start, stop, duty = settled_periods(rises_a, falls, count)
    measured = rises_a[(rises_a >= start) & (rises_a <= stop)]

    # settling: the last measured period against the mean of all of them
    lines = [fmt("freq_hz", count / (stop - start)), fmt("duty_pct", 100 * duty),
             fmt("settle_ppm", 1e6 * abs((measured[-1] - measured[-2]) * count / (stop - start) - 1)),
             fmt("idd_ua", -1e6 * average(time, wave["idd"], start, stop)),
             fmt("iref_ua", -1e6 * average(time, wave["iref"], start, stop)),
             fmt("min_period_ratio", shortest_period(rises_a, (stop - start) / count))]

    # Take the ripple over the same window as the frequency, and pbias against VDD, the gate drive
    # of the PMOS mirrors, so that the fixture's supply droop at a CLK edge does not count.
    lines_mv = {node: wave[node] for node in RIPPLE_NODES}
    lines_mv["pbias"] = wave["vdd"] - wave["pbias"]
    ripple = {node: 1e3 * peak_to_peak(time, lines_mv[node], start, stop) for node in RIPPLE_NODES}
    lines += [fmt(f"ripple_{node}_mv", ripple[node]) for node in RIPPLE_NODES]
    lines.append(fmt("ripple_bias_mv", max(ripple["pbias"], ripple["nbias"])))

    # cascode lines, printed alone
    printed = {node: wave[node] for node in PRINTED_NODES}
    printed["pcasc"] = wave["vdd"] - wave["pcasc"]
    lines += [fmt(f"ripple_{node}_mv", 1e3 * peak_to_peak(time, printed[node], start, stop)) for node in PRINTED_NODES]

    # threshold steps across the CLK edges of the window
    window_edges = np.sort(np.concatenate((measured[:-1], falls[(falls > start) & (falls < stop)])))
    steps = {node: 1e3 * edge_step(time, wave[node], window_edges, STEP_SPAN) for node in ("vth", "vtl")}
    lines += [fmt(f"step_{node}_mv", steps[node]) for node in ("vth", "vtl")]
    lines.append(fmt("step_threshold_mv", max(steps.values())))
    lines.append(fmt("window_start_us", 1e6 * start))

    period_b = period_after(rises, falls, switch)
    return lines + [fmt("freq_b_hz", 1 / period_b), fmt("ratio_ba", (stop - start) / count / period_b)]


def period_after(rises, falls, switch):
    """One whole period after a range switch, from the edge that ends the cut phase to the next of its kind."""
    halves = half_periods(rises, falls, switch)
    if len(halves) < 2:
        count = np.count_nonzero(rises > switch) + np.count_nonzero(falls > switch)
        raise MeasureError(f"only {count} CLK edges after the range switch, 3 needed")
    (first, first_kind), (second, second_kind) = halves[:2]
    if first_kind == second_kind:
        raise MeasureError("CLK edges after the range switch do not alternate")
    return first + second


def split_by_level(time, control, vdd):
    """Intervals over which a digital control pin stays at one level."""
    high = control > vdd / 2
    change = np.nonzero(high[1:] != high[:-1])[0]
    bounds = [time[0]] + [time[k + 1] for k in change] + [time[-1]]
    return [(bounds[k], bounds[k + 1], bool(high[np.searchsorted(time, bounds[k], side="right") - 1]))
            for k in range(len(bounds) - 1)]


def range_figures(folder, vdd, count_a=3, count_b=2):
    """Range A and B frequency from one run, and the shortest half period over the range A half period."""
    time, wave = read_columns(os.path.join(folder, "range.txt"), ["clk", "range"])
    rises, falls = edges(time, wave["clk"], vdd)
    spans = split_by_level(time, wave["range"], vdd)
    if len(spans) < 3 or spans[0][2] or not spans[1][2]:
        raise MeasureError("RANGE must start low, then rise, and switch again")
    a_start, a_stop, _ = settled_periods(rises[rises < spans[0][1]], falls, count_a)
    period_a = (a_stop - a_start) / count_a
    b_rises = rises[(rises > spans[1][0]) & (rises < spans[1][1])]
    # skip the period that the switch cut
    b_start, b_stop, _ = whole_periods(b_rises, falls, count_b, first=2)
    period_b = (b_stop - b_start) / count_b
    halves = half_periods(rises, falls, max(START_BUDGET, rises[FIRST_EDGE - 1]))
    if not halves:
        raise MeasureError("no half period after the start-up budget")
    shortest = min(length for length, _ in halves)
    return [fmt("freq_a_hz", 1 / period_a), fmt("freq_b_hz", 1 / period_b),
            fmt("ratio_ba", period_a / period_b), fmt("min_half_ratio", shortest / (period_a / 2)),
            fmt("switches", len(spans) - 1)]


DRIFT_TEMPERATURES = (-20, 5, 27, 55, 85)


def drift(folder, vdd, count=3):
    """Box-method temperature coefficient of the range A frequency."""
    lines, freq = [], {}
    for temp in DRIFT_TEMPERATURES:
        time, wave = read_columns(os.path.join(folder, f"drift_{temp}"), ["clk"])
        rises, falls = edges(time, wave["clk"], vdd)
        start, stop, _ = settled_periods(rises, falls, count)
        freq[temp] = count / (stop - start)
        lines.append(fmt(f"freq_{'m' if temp < 0 else ''}{abs(temp)}c_hz", freq[temp]))
    span = max(DRIFT_TEMPERATURES) - min(DRIFT_TEMPERATURES)
    box = (max(freq.values()) - min(freq.values())) / (freq[27] * span)
    return lines + [fmt("tc_ppm_per_c", 1e6 * box)]


SUPPLY_LEVELS = (2.7, 3.0, 3.3)


def longest_run(time, mask):
    """Start and end time of the longest stretch over which the mask holds."""
    best, start = (None, None), None
    for k, value in enumerate(np.append(mask, False)):
        if value and start is None:
            start = k
        elif not value and start is not None:
            if best[0] is None or time[k - 1] - time[start] > best[1] - best[0]:
                best = (time[start], time[k - 1])
            start = None
    return best


def supply(folder, vdd):
    """Slow-ramp start-up, then the frequency change over the supply levels in each range, as %/V of the 3.0 V frequency."""
    ramp = [f"ramp_{line}" for line in slow_ramp(os.path.join(folder, "supply_ramp.txt"))]
    return ramp + supply_levels(folder)


def supply_levels(folder):
    """Frequency change over the supply levels, in each range, as %/V of the 3.0 V frequency."""
    time, wave = read_columns(os.path.join(folder, "supply.txt"), ["clk", "supply", "range"])
    lines, worst = [], None
    for name, high, first, count in (("a", False, 3, 2), ("b", True, 2, 1)):
        freq = {}
        for level in SUPPLY_LEVELS:
            steady = ((np.abs(wave["supply"] - level) < 0.005) & ((wave["range"] > level / 2) == high)
                      & (time > START_BUDGET))
            begin, end = longest_run(time, steady)
            if begin is None:
                raise MeasureError(f"no steady {level} V stretch in range {name.upper()}")
            rises, falls = edges(time, wave["clk"], level)
            rises = rises[(rises > max(begin, START_BUDGET)) & (rises < end)]
            start, stop, _ = whole_periods(rises, falls, count, first=first)
            freq[level] = count / (stop - start)
            lines.append(fmt(f"freq_{name}_{int(round(level * 10))}_hz", freq[level]))
        sens = 100 * (max(freq.values()) - min(freq.values())) / freq[3.0] / (max(SUPPLY_LEVELS) - min(SUPPLY_LEVELS))
        lines.append(fmt(f"sens_{name}_pct_per_v", sens))
        worst = sens if worst is None else max(worst, sens)
    return lines + [fmt("sens_pct_per_v", worst)]


def first_good_edge(time, clock, rises, vdd, settled, tolerance):
    """First rising edge that ends a full-swing period within tolerance of the settled period."""
    for k in range(1, len(rises)):
        inside = (time > rises[k - 1]) & (time < rises[k])
        swing = clock[inside]
        full = swing.size and swing.max() > 0.9 * vdd and swing.min() < 0.1 * vdd
        if full and abs((rises[k] - rises[k - 1]) - settled) < tolerance * settled:
            return rises[k]
    return None


def settle(time, clock, vdd, tolerance, where):
    """Rising edges, the settled period from the last two, and the first good edge ahead of them."""
    rises, _ = edges(time, clock, vdd)
    if len(rises) < 4:
        raise MeasureError(f"{where} has {len(rises)} rising CLK edges, 4 needed")
    settled = (rises[-1] - rises[-3]) / 2
    good = first_good_edge(time, clock, rises, vdd, settled, tolerance)
    if good is None or good >= rises[-3]:
        raise MeasureError(f"{where} has no good period before its settled ones")
    return rises, settled, good


def startup(folder, vdd, tolerance=0.05):
    """Time from the supply ramp's start to the first good rising edge, and the shortest period, worse of both ranges."""
    lines, worst, shortest = [], None, None
    for name in ("a", "b"):
        time, wave = read_columns(os.path.join(folder, f"startup_{name}.txt"), ["clk"])
        rises, settled, good = settle(time, wave["clk"], vdd, tolerance, f"range {name.upper()}")
        period_ratio = shortest_period(rises, settled)
        lines += [fmt(f"osc_{name}_us", 1e6 * (good - time[0])), fmt(f"min_period_{name}_ratio", period_ratio)]
        worst = good if worst is None else max(worst, good)
        shortest = period_ratio if shortest is None else min(shortest, period_ratio)
    return lines + [fmt("osc_us", 1e6 * worst), fmt("min_period_ratio", shortest)]


def slow_ramp(path, tolerance=0.05):
    """First good edge and shortest period on a slow supply ramp, at the ramp's own final level."""
    time, wave = read_columns(path, ["clk", "vdd"])
    final = wave["vdd"][-1]
    if not final > 0:
        raise MeasureError("the supply never rose")
    rises, settled, good = settle(time, wave["clk"], final, tolerance, "the ramp")
    up = np.nonzero(wave["vdd"] >= 0.999 * final)[0]
    first = rises[0]
    return [fmt("osc_us", 1e6 * (good - time[0])), fmt("supply_up_us", 1e6 * time[up[0]]),
            fmt("vdd_first_rise_v", np.interp(first, time, wave["vdd"])),
            fmt("min_period_ratio", shortest_period(rises, settled))]


STOP_SKEW = 10e-9


def level_at(time, value, at):
    return np.interp(at, time, value)


def enable_toggle(folder, vdd, count=2):
    """Shortest CLK half period over the settled half period, with EN falling in a high phase and rising in the stop."""
    time, wave = read_columns(os.path.join(folder, "enable_toggle.txt"), ["clk", "en", "stop"])
    rises, falls = edges(time, wave["clk"], vdd)
    en_falls = crossings(time, wave["en"], vdd / 2, False)
    en_rises = crossings(time, wave["en"], vdd / 2, True)
    if len(en_falls) != 1 or len(en_rises) != 2 or not en_rises[0] < en_falls[0] < en_rises[1]:
        raise MeasureError("EN must rise, fall once and rise again")
    off, on = en_falls[0], en_rises[1]

    # check the order of events around the stop
    if level_at(time, wave["clk"], off) < vdd / 2:
        raise MeasureError(f"EN fell at {off * 1e6:.3f} us outside a high phase")
    cut = falls[falls > off]
    if not len(cut) or cut[0] > on:
        raise MeasureError("the high phase cut by EN did not end before EN rose again")
    stop_rises = crossings(time, wave["stop"], vdd / 2, True)
    stop_rises = stop_rises[stop_rises > off]
    # stop and CLK both follow q, so stop may lead the CLK edge by a gate delay
    if not len(stop_rises) or stop_rises[0] < cut[0] - STOP_SKEW:
        raise MeasureError("stop rose before CLK fell")
    if len(rises[rises > on]) < count + 2:
        raise MeasureError(f"only {len(rises[rises > on])} rising CLK edges after EN rose again, {count + 2} needed")

    # settled half period from the whole periods before EN fell
    before = rises[rises < off]
    if len(before) < FIRST_EDGE + count:
        raise MeasureError(f"only {len(before)} rising CLK edges before EN fell, {FIRST_EDGE + count} needed")
    half = (before[-1] - before[-1 - count]) / count / 2
    halves = half_periods(rises, falls, rises[0] - 1e-12)
    high_cut = cut[0] - rises[rises < off][-1]
    return [fmt("half_period_us", 1e6 * half), fmt("cut_high_ratio", high_cut / half),
            fmt("restart_us", 1e6 * (rises[rises > on][0] - on)),
            fmt("min_half_ratio", min(length for length, _ in halves) / half)]


BENCHES = {"freq_a": freq_a, "range": range_figures, "drift": drift, "supply": supply, "startup": startup,
           "enable_toggle": enable_toggle}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: clock.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        lines = BENCHES[argv[1]](folder, vdd)
    except (KeyError, MeasureError) as error:
        print(f"Error: {error}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
