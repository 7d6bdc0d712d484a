"""Jitter estimates from the .noise of the charge cell and the comparators"""

import numpy as np

from .blocks import CELLS, SimulationError, core, read_table, run
from .oscillator import charge_time, discharge_time, period, slopes, window

# comparator noise is integrated from a tenth of the clock frequency, below which it moves the
# thresholds of neighbouring periods alike, up to the comparator's own corner 1/(2 pi td)
LOW_LIMIT_OF_CLOCK = 0.1


def spectra(setting, corner, dc, range_b=False):
    """Noise spectra: source and sink current at mid-window, and each comparator at its trip point."""
    middle = 0.5 * (corner.vth_v + corner.vtl_v)
    body = core(setting, range_b, template=CELLS).replace("xcmph vcap vth R", "xcmph in_h vth R").replace("xcmpl vtl vcap S", "xcmpl vtl in_l S") + f"""
cw_r R 0 10f
cw_s S 0 10f
vin_h in_h 0 dc {dc["trip_h_v"]:.7f} ac 1
vin_l in_l 0 dc {dc["trip_l_v"]:.7f} ac 1
vq qs 0 {setting.vdd}
vqb qbs 0 0
rq qs q 2k
rqb qbs qb 2k
vhold vcap 0 dc {middle:.6f} ac 1
hsense sense 0 vhold 1

* KLU breaks .noise, so this deck solves with the sparse solver
.option sparse
"""
    control = f"""
noise v(sense) vhold dec 10 1 100meg
setplot noise1
wrdata source_noise.txt onoise_spectrum
alter vq dc = 0
alter vqb dc = {setting.vdd}
noise v(sense) vhold dec 10 1 100meg
setplot noise3
wrdata sink_noise.txt onoise_spectrum
noise v(R) vin_h dec 10 1 100meg
setplot noise5
wrdata comparator_h_noise.txt inoise_spectrum
noise v(S) vin_l dec 10 1 100meg
setplot noise7
wrdata comparator_l_noise.txt inoise_spectrum
"""
    folder = run(setting, "model_noise_" + ("b" if range_b else "a"), body, control)
    result = {}
    for name in ("source", "sink", "comparator_h", "comparator_l"):
        frequency, (density,) = read_table(folder, f"{name}_noise.txt", 1)
        if not np.all(density > 0):
            raise SimulationError(f"{name} noise density is not positive")
        result[name] = (frequency, density ** 2)
    return result


def integrate(frequency, psd, weight):
    """Integral of a one-sided power spectral density times a weight, on the simulated grid."""
    return float(np.trapezoid(psd * weight(frequency), frequency))


def charge_error(frequency, psd, duration):
    """Variance of the charge that a noise current adds over a duration (A^2/Hz in, C^2 out)."""
    return integrate(frequency, psd, lambda f: (np.sin(np.pi * f * duration) / (np.pi * f)) ** 2)


def jitter(corner, noise, periods=(1, 10, 100, 1000)):
    """Period jitter and long-term jitter, each an estimate from .noise, in seconds."""
    clock = 1 / period(corner)
    slope_up, slope_down = slopes(corner)
    lowest = LOW_LIMIT_OF_CLOCK * clock

    # each comparator's input noise over its band, as time at the local slope
    def crossing(name, delay, slope):
        frequency, psd = noise[name]
        band = lambda f: (f > lowest) / (1 + (2 * np.pi * f * delay) ** 2)  # noqa: E731
        return np.sqrt(integrate(frequency, psd, band)) / slope

    time_h = crossing("comparator_h", corner.td_h_s, slope_up)
    time_l = crossing("comparator_l", corner.td_l_s, slope_down)

    # the charge current's noise over each half period
    frequency, source = noise["source"]
    _, sink = noise["sink"]
    time_source = np.sqrt(charge_error(frequency, source, charge_time(corner))) / corner.isrc_a
    time_sink = np.sqrt(charge_error(frequency, sink, discharge_time(corner))) / corner.isnk_a
    period_jitter = float(np.sqrt(time_h ** 2 + time_l ** 2 + time_source ** 2 + time_sink ** 2))

    # Long-term: the currents and both thresholds below half the clock frequency act as a
    # fractional frequency error, and the comparators' faster noise adds period by period.
    _, threshold_h = noise["comparator_h"]
    _, threshold_l = noise["comparator_l"]
    current = 0.5 * (corner.isrc_a + corner.isnk_a)
    fractional = 0.5 * (source + sink) / current ** 2 + (threshold_h + threshold_l) / window(corner) ** 2
    slow = frequency < clock / 2
    long_term = {}
    for count in periods:
        duration = count / clock
        drift = charge_error(frequency[slow], fractional[slow], duration)
        long_term[count] = float(np.sqrt(drift + count * (time_h ** 2 + time_l ** 2)))
    return {"period_s": period_jitter, "crossing_h_s": float(time_h), "crossing_l_s": float(time_l),
            "source_s": float(time_source), "sink_s": float(time_sink), "long_term_s": long_term}
