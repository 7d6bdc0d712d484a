"""Model parameters bench: model frequency in both ranges from the block benches alone"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Corner, command, frequency, load, write  # noqa: E402
from model import oscillator  # noqa: E402
from model.blocks import Setting, parameters  # noqa: E402


def main():
    setting = Setting.from_environment()
    corner_name = os.environ.get("SIGNOFF_CORNER", "corner")
    results = {}
    for range_name, range_b in (("a", False), ("b", True)):
        values, _ = parameters(setting, range_b)
        path = os.path.join(setting.folder, f"model_{corner_name}_{range_name}.txt")
        write(path, values, f"himosc model parameters, range {range_name.upper()}, corner {corner_name}, "
                            f"{setting.temp:g} C, {setting.vdd:g} V")
        corner = Corner.from_values(load(path))
        results[f"freq_{range_name}_hz"] = frequency(corner)
        results[f"duty_{range_name}_pct"] = 100 * oscillator.duty(corner)
        print(f"model: parameters in {path}", flush=True)
    results["ratio_ba"] = results["freq_b_hz"] / results["freq_a_hz"]
    command.report(results)


if __name__ == "__main__":
    command.run(main)
