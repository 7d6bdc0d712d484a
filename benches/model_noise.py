"""Jitter bench: period and long-term jitter of range A, estimated from .noise"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Corner, command  # noqa: E402
from model.blocks import Setting, parameters  # noqa: E402
from model.noise import jitter, spectra  # noqa: E402
from model.oscillator import period  # noqa: E402


def main():
    setting = Setting.from_environment()
    values, details = parameters(setting)
    corner = Corner.from_values(values)
    noise = spectra(setting, corner, details["dc"])
    result = jitter(corner, noise)

    # ngspice has no periodic noise analysis, so every figure here is an estimate
    print(f"model_period_ns = {1e9 * period(corner):.6g}")
    print(f"jitter_period_ps = {1e12 * result['period_s']:.4g}")
    for name in ("crossing_h", "crossing_l", "source", "sink"):
        print(f"jitter_{name}_ps = {1e12 * result[name + '_s']:.4g}")
    for count, value in result["long_term_s"].items():
        print(f"jitter_{count}_periods_ps = {1e12 * value:.4g}")


if __name__ == "__main__":
    command.run(main)
