"""Block simulations that give the model's parameters"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import clock  # noqa: E402

# vcap starts below V_TL, so that comparator L sets the latch
START_BELOW_V = 0.06

# model_edges starts stopped, is released, and drives vcap once the reference has settled
RELEASE_S = 1e-6
RELEASE_EDGE_S = 100e-9
FIRST_DRIVE_S = 90e-6
FLAT_S = 0.5e-6

# The reference settles with a time constant of about 7 us at ss_cold and -20 C. A held source
# current still moving by 5e-5 over the last 10 us would be 7e-5 from its end, which shifts the
# loads' charge on vcap by about 0.5%. The hold is checked every 10 us from 90 us on and ends
# at the first check that passes, or at the sixth. The deck's own check passes below 90% of the
# limit, because its measure ends its early span on the next time step and the bench's check
# averages the saved samples, and the two differ by a few parts in 1e7.
SETTLE_SPAN_S = 10e-6
SETTLE_LIMIT = 5e-5
SETTLE_GATE = 0.9 * SETTLE_LIMIT
SETTLE_CHECKS = 6


class SimulationError(Exception):
    pass


class FallbackError(SimulationError):
    pass


class Setting:
    """One corner as signoff gives it: header, netlist, folder and supply."""

    def __init__(self, header, netlist, folder, vdd, vref, temp=None):
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.vdd = vdd
        self.vref = vref
        self.temp = temp

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ.get("SIGNOFF_VREF", "1.2")), float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SimulationError(f"signoff sets no {missing.args[0]}") from None
        except ValueError as error:
            raise SimulationError(f"unreadable corner setting: {error}") from None


def wiring(path, skip=()):
    """The wiring estimates of a hand-written level, on ground, for a bench at the top."""
    lines = []
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].startswith("cw_") and fields[1] not in skip:
                lines.append(" ".join([fields[0], fields[1], "0" if fields[2] == "VSS" else fields[2], fields[3]]))
    if not lines:
        raise SimulationError(f"no wiring estimates in {path}")
    return "\n".join(lines)


def run(setting, name, body, control):
    """Write a deck in its own folder beside the kit's .spiceinit, run ngspice and return the folder."""
    folder = os.path.join(setting.folder, name)
    os.makedirs(folder, exist_ok=True)
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise SimulationError(f"no kit .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    deck = "\n".join([f"model {name}", f".include {setting.header}", f".include {setting.netlist}",
                      body, ".control", "set num_threads=1", "set norefvalue", control, ".endc", ".end", ""])
    with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
        handle.write(deck)
    print(f"model: running {name}", flush=True)
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log"), encoding="utf-8", errors="replace") as log:
        text = log.read()
    if "transient fallback" in text.lower() or "Transient op started" in text:
        raise FallbackError(f"{name}: the operating point needed the transient fallback")

    # a measure that fails inside a stepped run is expected, every other error is not
    errors = [line for line in text.splitlines()
              if re.match(r"\s*Error", line) and not re.match(r"\s*Error: measure", line)]
    if result.returncode != 0 or errors or re.search(r"aborted|Simulation interrupted due to error|[Tt]imestep too small", text):
        raise SimulationError(f"ngspice failed on {name} (see {folder}/{name}.log)")
    return folder


def read_table(folder, file_name, columns, min_rows=2):
    """Read an ngspice wrdata file of columns vectors on one scale."""
    names = [f"vector{k}" for k in range(columns)]
    try:
        scale, wave = clock.read_columns(os.path.join(folder, file_name), names, min_rows)
    except clock.MeasureError as error:
        raise SimulationError(str(error)) from None
    return scale, [wave[name] for name in names]


def crossing(time, value, level, rising, after=None):
    """First time after a given time at which the value crosses the level."""
    times = clock.crossings(time, value, level, rising)
    if after is not None:
        times = times[times > after]
    if not len(times):
        raise SimulationError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    return times[0]


def integral(time, value, start, stop):
    """Integral of a sampled signal between two times, ends interpolated."""
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return np.trapezoid(points_v, points_t)


# reference, thresholds and control around the drawn core, which holds the timing capacitor, the
# charge cell and both comparators, with the well junctions that its extraction lacks
SUPPLIES = """
.include {root}/spice/himosc_well.spice
.include {root}/spice/himosc_comparator_well.spice
vdd VDD 0 {vdd}
vref vref_src 0 {vref}
rref vref_src VREF 1k
{control}
venb enb 0 0
vrng rng 0 {rng}
vrngb rngb 0 {rngb}
xbias stop stopb pbias pcasc nbias ncasc VDD 0 himosc_bias
xladder VREF vth_tap vtl_tap 0 himosc_ladder
xfth vth_tap vth vth pbias pcasc stop VDD 0 himosc_follower
xftl vtl_tap vtl vtl pbias pcasc stop VDD 0 himosc_follower
xwell_h tail_h 0 himosc_comparator_well
xwell_l tail_l 0 himosc_comparator_well
"""
CORE = SUPPLIES + """xcore vcap vth vtl S R q qb pbias pcasc nbias ncasc rng rngb stop stopb tail_h tail_l VDD 0 himosc_core
xwell vcap 0 himosc_well
"""

# the same with the comparators and the charge cell as separate cells, for the noise decks,
# which drive each comparator input on its own
CELLS = SUPPLIES + """xcmph vcap vth R pbias pcasc rng rngb stopb tail_h VDD 0 himosc_comparator
xcmpl vtl vcap S pbias pcasc rng rngb stopb tail_l VDD 0 himosc_comparator
xcharge vcap q qb pbias pcasc nbias ncasc rngb stop VDD 0 himosc_charge
"""


RUNNING = """vstop stop 0 0
vstopb stopb 0 {vdd}
vrst rst 0 0"""


def released(vdd, time):
    """Stop, its complement and the latch reset asserted at the operating point and released at a time."""
    edge = time + RELEASE_EDGE_S
    return (f"vstop stop 0 pwl(0 {vdd} {time:.4e} {vdd} {edge:.4e} 0)\n"
            f"vstopb stopb 0 pwl(0 0 {time:.4e} 0 {edge:.4e} {vdd})\n"
            f"vrst rst 0 pwl(0 {vdd} {time:.4e} {vdd} {edge:.4e} 0)")


def core(setting, range_b, control=None, template=CORE):
    rng = setting.vdd if range_b else 0.0
    control = control or RUNNING.format(vdd=setting.vdd)
    return template.format(root=ROOT, vdd=setting.vdd, vref=setting.vref, rng=rng, rngb=setting.vdd - rng, control=control)


# Mismatch moves a comparator's trip point by several mV, so the search spans 20 mV each side.
TRIP_SEARCH_V = 0.02


def trip_search(name, output, level, edge):
    """Control lines that narrow a DC sweep of vcap onto one comparator's trip point.

    The fine sweep starts 1.2 mV from the coarse trip point. A sweep that started within 0.15 mV
    of it solved its first point only through the transient fallback at tt and 65 C in range B,
    where the comparator sits at its highest gain.
    """
    lines = [f"dc vhold $trip_{name}_lo $trip_{name}_hi 0.001",
             f"meas dc coarse_{name} when v({output})={level} {edge}=1",
             f"let search_lo = coarse_{name} - 0.0012",
             f"let search_hi = coarse_{name} + 0.0012",
             'set search_lo = "$&search_lo"', 'set search_hi = "$&search_hi"',
             "dc vhold $search_lo $search_hi 0.00001"]
    return "\n".join(lines)


def thresholds_and_currents(setting, range_b=False):
    """Thresholds at the operating point, source and sink current over the window, and each comparator's trip point."""
    body = core(setting, range_b) + f"""
vq qs 0 {setting.vdd}
vqb qbs 0 0
rq qs q 2k
rqb qbs qb 2k
vhold vcap 0 0.55
"""
    half = setting.vdd / 2
    control = f"""
op
print v(vth) v(vtl)
wrdata thresholds.txt v(vth) v(vtl)
let trip_h_lo = v(vth) - {TRIP_SEARCH_V}
let trip_h_hi = v(vth) + {TRIP_SEARCH_V}
let trip_l_lo = v(vtl) - {TRIP_SEARCH_V}
let trip_l_hi = v(vtl) + {TRIP_SEARCH_V}
set trip_h_lo = "$&trip_h_lo"
set trip_h_hi = "$&trip_h_hi"
set trip_l_lo = "$&trip_l_lo"
set trip_l_hi = "$&trip_l_hi"

* source current with q high, sink current with q low
dc vhold 0.3 0.85 0.05
wrdata source.txt i(vhold)
alter vq dc = 0
alter vqb dc = {setting.vdd}
dc vhold 0.3 0.85 0.05
wrdata sink.txt i(vhold)

* trip points of both comparators, found in 1 mV steps and then read in 10 uV steps
{trip_search("h", "R", half, "rise")}
wrdata trip_h.txt v(R)
{trip_search("l", "S", half, "fall")}
wrdata trip_l.txt v(S)
"""
    folder = run(setting, "model_dc_" + ("b" if range_b else "a"), body, control)
    _, (vth, vtl) = read_table_op(folder)
    window = np.linspace(vtl, vth, 41)
    volts, (source,) = read_table(folder, "source.txt", 1)
    _, (sink,) = read_table(folder, "sink.txt", 1)
    volts_h, (out_h,) = read_table(folder, "trip_h.txt", 1)
    volts_l, (out_l,) = read_table(folder, "trip_l.txt", 1)
    half = setting.vdd / 2
    trip_h = crossing(volts_h, out_h, half, True)
    trip_l = crossing(volts_l, out_l, half, False)
    isrc = float(np.mean(np.interp(window, volts, source)))
    isnk = float(-np.mean(np.interp(window, volts, sink)))
    return {"vth_v": vth, "vtl_v": vtl, "isrc_a": isrc, "isnk_a": isnk,
            "vos_h_v": trip_h - vth, "vos_l_v": vtl - trip_l, "trip_h_v": trip_h, "trip_l_v": trip_l}


def read_table_op(folder):
    """The two thresholds from the one-row table of an operating point."""
    _, (vth, vtl) = read_table(folder, "thresholds.txt", 2, min_rows=1)
    if len(vth) != 1:
        raise SimulationError(f"{folder}/thresholds.txt holds {len(vth)} rows, one operating point expected")
    return None, (float(vth[0]), float(vtl[0]))


RAMP_V_PER_S = 1e4


def capacitor(setting):
    """Charge of the timing capacitor and its well against voltage, from a slow ramp."""
    body = f"""
.include {ROOT}/spice/himosc_well.spice
vramp vcap 0 pwl(0 0 100u 1)
xdut vcap 0 himosc_tcap
xwell vcap 0 himosc_well
"""
    control = """
tran 0.1u 100u 0 0.1u
wrdata tcap.txt i(vramp)
"""
    folder = run(setting, "model_tcap", body, control)
    time, (current,) = read_table(folder, "tcap.txt", 1)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    return {"volts": time * RAMP_V_PER_S, "charge_c": -charge, "local_f": -current / RAMP_V_PER_S}


def charge_between(cap, low, high):
    """Charge that the capacitor takes from low to high."""
    return float(np.interp(high, cap["volts"], cap["charge_c"]) - np.interp(low, cap["volts"], cap["charge_c"]))


def local_capacitance(cap, level):
    """Capacitance at a level, the mean over 10 mV to smooth the time steps."""
    band = (cap["volts"] > level - 0.005) & (cap["volts"] < level + 0.005)
    return float(np.mean(cap["local_f"][band]))


def settle_control(drive_run):
    """Control lines that hold vcap until the held source current settles, then drive it for a time."""
    last_drive = FIRST_DRIVE_S + (SETTLE_CHECKS - 1) * SETTLE_SPAN_S
    return f"""
* Pause at each check and compare the held source current over the last {1e6 * FLAT_S:g} us with the
* same span {1e6 * SETTLE_SPAN_S:g} us before. Each pause is on time > X after the last one is deleted,
* because a pause on time = X can be stepped over. A failed measure leaves its vector at zero,
* which reads as not settled.
set check_time = "{FIRST_DRIVE_S:.4e}"
stop when time > $check_time
tran 10n {last_drive + drive_run + 1e-6:.6e} 0 50n
let check = 0
while check < {SETTLE_CHECKS}
  if check > 0
    let next = now + {SETTLE_SPAN_S:.4e}
    set next = "$&next"
    delete all
    stop when time > $next
    resume
  end
  let now = time[length(time) - 1]
  let late_from = now - {FLAT_S:.4e}
  let early_from = late_from - {SETTLE_SPAN_S:.4e}
  let early_to = now - {SETTLE_SPAN_S:.4e}
  set now = "$&now"
  set late_from = "$&late_from"
  set early_from = "$&early_from"
  set early_to = "$&early_to"
  let held_late = 0
  let held_early = 0
  meas tran held_late avg i(vamp) from=$late_from to=$now
  meas tran held_early avg i(vamp) from=$early_from to=$early_to
  let drift = (abs(held_late - held_early) + 1e-30) / (abs(held_early) + 1e-30)
  print check drift
  if drift < {SETTLE_GATE:g}
    break
  end
  let check = check + 1
end

* open the hold switch, and stop once the cycle is in
alter vstart_control dc = 0
let end_at = now + {drive_run:.6e}
set end_at = "$&end_at"
delete all
stop when time > $end_at
resume
"""


def switched(time, control, rising):
    """Time of the last sample before a 0 to 1 control source first changes state."""
    changed = np.flatnonzero(control > 0.5 if rising else control < 0.5)
    if not len(changed) or changed[0] == 0:
        raise SimulationError(f"the control never {'rises' if rising else 'falls'} after the first sample")
    return float(time[changed[0] - 1])


def edges_and_injection(setting, dc, cap, range_b=False):
    """Comparator delays at the loop's slopes, the turn-around charge at each edge and the load on vcap.

    vcap follows a drive node that holds a copy of the timing capacitor with its well,
    charged by the DC bench's source current while q is high and discharged by its sink current
    while q is low, so that vcap turns round at each q edge and crosses the thresholds at the
    loop's own slopes. The drawn core, the thresholds and the latch are the circuit's own, and an
    ammeter gives what they deliver into vcap. The core holds the timing capacitor too, so the
    capacitor's own charge, from the capacitor deck, is taken out of every integral, and what is
    left is the load of the core's wiring, the comparator inputs and the charge cell.
    """
    vth, vtl = dc["vth_v"], dc["vtl_v"]
    start = vtl - START_BELOW_V
    half = setting.vdd / 2
    # the run ends once vcap is back above V_TL, with a margin of half the first-order period
    ramp = charge_between(cap, vtl, vth) / dc["isrc_a"]
    drive_run = 2.6 * ramp + 2e-6
    body = core(setting, range_b, released(setting.vdd, RELEASE_S)) + f"""
xlatch S R enb rst q qb CLK VDD 0 himosc_latch
cclk_load CLK 0 50f
{wiring(os.path.join(ROOT, "spice", "himosc.spice"))}

* Hold the drive at its start level until the reference has settled. The operating point is the
* stopped circuit, because the running one converged only through the transient fallback at some
* temperatures and mismatch draws, and once into another state of the reference. The control
* section opens the hold switch. The drive current runs into the closed switch from the release
* on, because gating it by a node voltage slowed the run more than tenfold.
vstart_level start_level 0 {start:.6f}
vstart_control start_control 0 1
sstart drive start_level start_control 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
xdrive_cap drive 0 himosc_tcap
xdrive_well drive 0 himosc_well
bdrive 0 drive i = (time > {RELEASE_S:.4e}) * ({dc["isrc_a"]:.6e} * (1 + tanh((v(q) - {half}) / 0.05)) / 2 - {dc["isnk_a"]:.6e} * (1 - tanh((v(q) - {half}) / 0.05)) / 2)
edrive drive_buffer 0 drive 0 1
vamp drive_buffer vcap 0
"""
    control = settle_control(drive_run) + "\nwrdata edges.txt v(vcap) v(vth) v(vtl) v(q) i(vamp) v(start_control)\n"
    name = "model_edges_" + ("b" if range_b else "a")

    # Newton from zero solved the stopped circuit only through the transient fallback at ss_cold
    # in range A from 45 to 75 C, where many comparator nodes are held by leakage alone, and
    # which guess succeeds moves from point to point. Try each, in a fixed order.
    guesses = [f".nodeset v(vcap)={start:.6f} v(drive)={start:.6f}", "",
               f".nodeset v(vcap)={start:.6f} v(drive)={start:.6f} v(q)=0 v(qb)={setting.vdd}"]
    for number, guess in enumerate(guesses, 1):
        try:
            folder = run(setting, name, body + guess + "\n", control)
            break
        except FallbackError:
            if number == len(guesses):
                raise
            print(f"model: {name} needed the transient fallback with start guess {number} of {len(guesses)}", flush=True)
    time, (vcap, vth_t, vtl_t, q, drive, hold) = read_table(folder, "edges.txt", 6)
    delivered = -drive
    isrc, isnk = dc["isrc_a"], dc["isnk_a"]
    drive_start = switched(time, hold, False)
    hold_end = drive_start - FLAT_S

    # events of one cycle: up through V_TL and V_TH, q falls, down through V_TH and V_TL, q rises, up through V_TL
    up_low = crossing(time, vcap - vtl_t, 0.0, True, after=drive_start)
    up_high = crossing(time, vcap - vth_t, 0.0, True, after=up_low)
    trip_h = crossing(time, vcap - vth_t, dc["vos_h_v"], True, after=up_low)
    fall = crossing(time, q, half, False, after=up_low)
    down_high = crossing(time, vcap - vth_t, 0.0, False, after=fall)
    down_low = crossing(time, vcap - vtl_t, 0.0, False, after=down_high)
    trip_l = crossing(time, vcap - vtl_t, -dc["vos_l_v"], False, after=down_high)
    rise = crossing(time, q, half, True, after=down_high)
    up_again = crossing(time, vcap - vtl_t, 0.0, True, after=rise)

    # the start flat checks the source current of the DC bench
    source_flat = float(np.mean(delivered[(time > hold_end) & (time < drive_start)]))
    if abs(source_flat / isrc - 1) > 0.01:
        raise SimulationError(f"source current {source_flat:.4g} A on the start flat, {isrc:.4g} A in the DC bench")

    # check that the reference has settled before the drive starts
    earlier = (time > hold_end - SETTLE_SPAN_S) & (time < drive_start - SETTLE_SPAN_S)
    drift = source_flat / float(np.mean(delivered[earlier])) - 1
    if abs(drift) > SETTLE_LIMIT:
        raise SimulationError(f"held source current still moved by {drift:.2e} over the last "
                              f"{1e6 * SETTLE_SPAN_S:g} us before the drive started at {1e6 * drive_start:.1f} us")

    # what the core delivers into vcap between two times, less the change of the capacitor's own charge
    def loads(start, stop):
        held = np.interp([start, stop], time, vcap)
        return integral(time, delivered, start, stop) + charge_between(cap, held[0], held[1])

    # charge that the loads on vcap take over the window on each ramp, kicks included
    window_up = isrc * (up_high - up_low) - loads(up_low, up_high)
    window_down = loads(down_high, down_low) + isnk * (down_low - down_high)

    # charge that each turn-around leaves on vcap beyond an instant switch at the q edge,
    # from the threshold crossing before it to the one after it
    ideal = isrc * (fall - up_high) - isnk * (down_high - fall)
    qinj_h = loads(up_high, down_high) - ideal
    ideal = -isnk * (rise - down_low) + isrc * (up_again - rise)
    qinj_l = ideal - loads(down_low, up_again)

    # thresholds as vcap crosses them, each the mean of its two crossings
    vth_crossed = 0.5 * (np.interp(up_high, time, vth_t) + np.interp(down_high, time, vth_t))
    vtl_crossed = 0.5 * (np.interp(down_low, time, vtl_t) + np.interp(up_again, time, vtl_t))

    return {"vth_v": float(vth_crossed), "vtl_v": float(vtl_crossed), "td_h_s": fall - trip_h, "td_l_s": rise - trip_l, "qinj_h_c": qinj_h, "qinj_l_c": qinj_l,
            "window_up_c": window_up, "window_down_c": window_down,
            "window_up_v": float(np.interp(up_high, time, vth_t) - np.interp(up_low, time, vtl_t)),
            "window_down_v": float(np.interp(down_high, time, vth_t) - np.interp(down_low, time, vtl_t)),
            "source_flat_a": source_flat}


def parameters(setting, range_b=False):
    """Every model parameter of one corner and range from the block benches."""
    dc = thresholds_and_currents(setting, range_b)
    cap = capacitor(setting)
    edges = edges_and_injection(setting, dc, cap, range_b)
    values = {name: dc[name] for name in ("isrc_a", "isnk_a", "vos_h_v", "vos_l_v")}
    values["vth_v"], values["vtl_v"] = edges["vth_v"], edges["vtl_v"]
    window = values["vth_v"] - values["vtl_v"]

    # the loads' capacitance over the window, the mean of both ramps, adds to the capacitor's
    load = 0.5 * (edges["window_up_c"] / edges["window_up_v"] + edges["window_down_c"] / edges["window_down_v"])
    values["ceff_f"] = charge_between(cap, values["vtl_v"], values["vth_v"]) / window + load
    values["cth_f"] = local_capacitance(cap, values["vth_v"]) + load
    values["ctl_f"] = local_capacitance(cap, values["vtl_v"]) + load
    for name in ("td_h_s", "td_l_s", "qinj_h_c", "qinj_l_c"):
        values[name] = edges[name]
    details = {"dc": dc, "edges": edges, "load_f": load,
               "tcap_ceff_f": charge_between(cap, values["vtl_v"], values["vth_v"]) / window}
    return values, details


# rising CLK edges of the whole-circuit run: the first two are start-up, the next two periods are measured
FIRST_MEASURED_EDGE = 3
MEASURED_PERIODS = 2


def transistor_frequency(setting):
    """Range A frequency of the whole circuit over settled periods, in the fixture of the whole-circuit benches."""
    last = FIRST_MEASURED_EDGE + MEASURED_PERIODS
    body = f"""
.include {ROOT}/benches/fixture.inc
vsupply vdd_src 0 {setting.vdd}
.save v(CLK)
"""
    control = f"""
* Run in steps of 2 us from 30 us until the last measured rising edge is in. Each pause is on
* time > X after the last one is deleted, because a pause on time = X can be stepped over.
delete all
stop when time > 30u
tran 50n 400u
let now = 30u
let edge = 0
while now < 390u
  let edge = 0
  meas tran edge when v(CLK)={setting.vdd / 2} rise={last}
  if edge > 0
    break
  end
  let now = now + 2u
  set stop_time = "$&now"
  delete all
  stop when time > $stop_time
  resume
end
wrdata clock.txt v(CLK)
"""
    folder = run(setting, "model_whole", body, control)
    time, (clk,) = read_table(folder, "clock.txt", 1)
    return settled_frequency(time, clk, setting.vdd)


def settled_frequency(time, clk, vdd):
    """Frequency over the measured periods of a clock, and how far the last differs from the first."""
    last = FIRST_MEASURED_EDGE + MEASURED_PERIODS
    rises = clock.crossings(time, clk, vdd / 2, True)
    if len(rises) < last:
        raise SimulationError(f"only {len(rises)} rising CLK edges in the whole circuit, {last} needed")
    periods = np.diff(rises[FIRST_MEASURED_EDGE - 1:last])
    return {"freq_hz": 1 / float(np.mean(periods)),
            "settle_pct": 100 * float(periods[-1] / periods[0] - 1),
            "first_edge_us": 1e6 * float(rises[0])}
