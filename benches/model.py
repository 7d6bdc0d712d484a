"""Model bench: range A frequency of the model against the transistor circuit"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Corner, command, frequency, load, write  # noqa: E402
from model import oscillator  # noqa: E402
from model.blocks import Setting, parameters, transistor_frequency  # noqa: E402


def main():
    setting = Setting.from_environment()
    corner_name = os.environ.get("SIGNOFF_CORNER", "corner")

    # take the parameters from the block benches and write them
    values, details = parameters(setting)
    path = os.path.join(setting.folder, f"model_{corner_name}.txt")
    write(path, values, f"himosc model parameters, range A, corner {corner_name}, {setting.temp:g} C, {setting.vdd:g} V")

    # compute the model from the file alone
    corner = Corner.from_values(load(path))
    model_hz = frequency(corner)
    print(f"model: parameters in {path}", flush=True)

    # run the whole circuit
    whole = transistor_frequency(setting)
    error_pct = abs(model_hz / whole["freq_hz"] - 1) * 100

    lines = {
        "freq_model_hz": model_hz,
        "freq_transistor_hz": whole["freq_hz"],
        "freq_error_pct": error_pct,
        "duty_model_pct": 100 * oscillator.duty(corner),
        "ceff_pf": 1e12 * corner.ceff_f,
        "isrc_na": 1e9 * corner.isrc_a,
        "isnk_na": 1e9 * corner.isnk_a,
        "td_h_ns": 1e9 * corner.td_h_s,
        "td_l_ns": 1e9 * corner.td_l_s,
        "vos_h_mv": 1e3 * corner.vos_h_v,
        "vos_l_mv": 1e3 * corner.vos_l_v,
        "qinj_h_fc": 1e15 * corner.qinj_h_c,
        "qinj_l_fc": 1e15 * corner.qinj_l_c,
        "load_pf": 1e12 * details["load_f"],
        "settle_pct": whole["settle_pct"],
    }
    command.report(lines)


if __name__ == "__main__":
    command.run(main)
