"""Datasheet plots"""

import argparse
import csv
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "doc")]

import clock  # noqa: E402
import datasheet_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
TEMPERATURES = (-20, 5, 27, 55, 85)
# keep these at the tcap_cv deck's ramp (V/s) and the thresholds at VREF = 1.2 V
TCAP_RAMP = 1e4
WINDOW = (0.40, 0.75)
SIZE = (8, 5)
DPI = 100


class PlotError(Exception):
    pass


def figure_lines(lines):
    """Figures printed as 'name = number' by clock.py."""
    figures = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


class Source:
    """One run folder and the commit that it was made on, for the benches that it serves."""

    def __init__(self, folder, commit, tool):
        self.folder, self.commit, self.tool = folder, commit, tool
        self.leaves = datasheet_table.bench_leaves(folder)

    def corner_folder(self, bench, corner):
        return os.path.join(self.folder, "spec", bench, corner)

    def has(self, bench, corner, name):
        return os.path.isfile(os.path.join(self.corner_folder(bench, corner), name))

    def netlist(self, bench):
        extracted, _ = self.leaves.get(bench, ([], []))
        if extracted:
            return f"{' and '.join(name.replace('himosc_', '') for name in extracted)} extracted, other leaves schematic"
        return "schematic"

    def describe(self, bench, corners):
        return (f"bench {bench} at {', '.join(corners)}, {self.netlist(bench)}, "
                f"from {self.tool} on commit {self.commit}")


def corner_vdd(config):
    return {corner["name"]: corner["vdd"] for corner in config["corner"]}


def new_figure(panels=1, sharex=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(panels, 1, figsize=SIZE, dpi=DPI, sharex=sharex, squeeze=False)
    return plt, figure, list(axes[:, 0])


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def read_model(path):
    """Model sweep rows keyed by (corner, range), each a sorted list of (temp_c, freq_hz)."""
    curves = {}
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        missing = {"corner", "range", "temp_c", "freq_hz"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path} lacks the columns {', '.join(sorted(missing))}")
        for row in reader:
            key = (row["corner"], row["range"].upper())
            curves.setdefault(key, []).append((float(row["temp_c"]), float(row["freq_hz"])))
    return {key: sorted(points) for key, points in curves.items()}


def plot_temperature(source, vdd, model_path, path, model_run=None):
    """Frequency against temperature: the drift bench's points, and the model's curves when present."""
    points = {}
    for corner in CORNERS:
        folder = source.corner_folder("drift", corner)
        if os.path.isdir(folder):
            figures = figure_lines(clock.drift(folder, vdd[corner]))
            points[corner] = [figures[f"freq_{'m' if t < 0 else ''}{abs(t)}c_hz"] for t in TEMPERATURES]
    if not points:
        raise PlotError(f"no drift run in {source.folder}")
    model = read_model(model_path) if model_path and os.path.isfile(model_path) else {}
    ranges = ["A", "B"] if any(key[1] == "B" for key in model) else ["A"]

    plt, figure, axes = new_figure(len(ranges))
    for axis, name in zip(axes, ranges):
        for corner in CORNERS:
            if (corner, name) in model:
                temps, freqs = zip(*model[(corner, name)])
                axis.plot(temps, np.array(freqs) / 1e3, color=COLOURS[corner], linewidth=1,
                          label=f"{corner} model")
            if name == "A" and corner in points:
                axis.plot(TEMPERATURES, np.array(points[corner]) / 1e3, "o:", color=COLOURS[corner],
                          label=f"{corner} transistors")
        axis.set_ylabel(f"range {name} (kHz)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, ncol=2)
    axes[-1].set_xlabel("temperature (C)")
    save(plt, figure, path)

    caption = (f"CLK frequency against temperature at each corner's process and supply. "
               f"The points are the drift bench's settled range A frequencies "
               f"({source.describe('drift', list(points))}). The drift bench runs range A alone.")
    if model:
        caption += f" The lines are the behavioural model's sweep ({model_run or model_path})."
    else:
        caption += " The transistor points are drawn alone, because no model sweep was given."
    return caption


def plot_supply(source, vdd, path):
    """Frequency change against supply in both ranges, from the supply bench."""
    plt, figure, axes = new_figure(2)
    done = []
    for corner in CORNERS:
        folder = source.corner_folder("supply", corner)
        if not os.path.isdir(folder):
            continue
        figures = figure_lines(clock.supply(folder, vdd[corner]))
        for axis, name in zip(axes, "ab"):
            freqs = np.array([figures[f"freq_{name}_{int(round(level * 10))}_hz"] for level in clock.SUPPLY_LEVELS])
            middle = figures[f"freq_{name}_30_hz"]
            axis.plot(clock.SUPPLY_LEVELS, 100 * (freqs / middle - 1), "o-", color=COLOURS[corner],
                      label=f"{corner}, {middle / 1e3:.2f} kHz at 3.0 V")
        done.append(corner)
    if not done:
        raise PlotError(f"no supply run in {source.folder}")
    for axis, name in zip(axes, "AB"):
        axis.set_ylabel(f"range {name} change (%)")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    axes[-1].set_xlabel("VDD (V)")
    save(plt, figure, path)
    return (f"Change of the CLK frequency from its 3.0 V value at 2.7, 3.0 and 3.3 V, range A above and "
            f"range B below, at each corner's process and temperature ({source.describe('supply', done)}).")


def tcap_curves(folder):
    """Small-signal C-V of the timing capacitor at each temperature, on one voltage grid."""
    grid = np.linspace(0.02, 0.98, 481)
    curves = {}
    for temp in TEMPERATURES:
        data = np.loadtxt(os.path.join(folder, f"tcap_cv_{temp}"), ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 10:
            raise PlotError(f"{folder}/tcap_cv_{temp} is not a two-column curve")
        voltage, current = data[:, 0] * TCAP_RAMP, data[:, 1]
        curves[temp] = np.interp(grid, voltage, -current / TCAP_RAMP)
    return grid, curves


def tcap_points(folder):
    """Ceff over the window at each temperature, from the bench's log."""
    points = {}
    for line in open(os.path.join(folder, "run.log"), encoding="utf-8"):
        if line.startswith("tcap_cv:") and "Ceff" in line:
            words = line.replace(",", " ").split()
            points[int(words[1])] = float(words[words.index("Ceff") + 1])
    if not points:
        raise PlotError(f"no Ceff lines in {folder}/run.log")
    return points


def plot_tcap(source, path):
    """Timing capacitor C-V and its temperature slope, or Ceff against temperature without the curve."""
    corners = [corner for corner in CORNERS if os.path.isdir(source.corner_folder("tcap_cv", corner))]
    if not corners:
        raise PlotError(f"no tcap_cv run in {source.folder}")
    curved = [corner for corner in corners if source.has("tcap_cv", corner, "tcap_cv_27")]

    if curved:
        plt, figure, axes = new_figure(2)
        grid, curves = tcap_curves(source.corner_folder("tcap_cv", "tt" if "tt" in curved else curved[0]))
        shades = dict(zip(TEMPERATURES, ("tab:blue", "tab:cyan", "tab:gray", "tab:orange", "tab:red")))
        for temp in TEMPERATURES:
            axes[0].plot(grid, curves[temp] * 1e12, color=shades[temp], label=f"{temp} C")
        axes[0].set_ylabel("C at tt (pF)")
        for corner in curved:
            grid, curves = tcap_curves(source.corner_folder("tcap_cv", corner))
            slope = (curves[85] - curves[-20]) / (curves[27] * 105) * 1e6
            axes[1].plot(grid, slope, color=COLOURS[corner], label=corner)
        axes[1].set_ylabel("slope -20 to 85 C (ppm/C)")
        axes[1].set_xlabel("vcap (V)")
        for axis in axes:
            axis.axvspan(*WINDOW, color="tab:olive", alpha=0.12)
            axis.grid(alpha=0.3)
            axis.legend(fontsize=8, ncol=3)
        save(plt, figure, path)
        return (f"Small-signal capacitance of the timing capacitor with its well estimate against vcap at five "
                f"temperatures (tt, above), and its box slope from -20 to 85 C at each voltage (below). "
                f"The band is the window from V_TL to V_TH ({source.describe('tcap_cv', curved)}).")

    plt, figure, axes = new_figure(1)
    for corner in corners:
        points = tcap_points(source.corner_folder("tcap_cv", corner))
        temps = sorted(points)
        axes[0].plot(temps, [points[t] for t in temps], "o-", color=COLOURS[corner], label=corner)
    axes[0].set_xlabel("temperature (C)")
    axes[0].set_ylabel("Ceff over the window (pF)")
    axes[0].grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    save(plt, figure, path)
    return (f"Ceff of the timing capacitor (the charge that it takes across the window, divided by the window) "
            f"against temperature ({source.describe('tcap_cv', corners)}). The bench writes no C-V curve, so only "
            f"Ceff is shown.")


def plot_startup(source, vdd, path):
    """Start-up after the 10 us supply ramp in range A, with the inner nodes when they were written."""
    folder = source.corner_folder("startup", "tt")
    nodes = os.path.join(folder, "startup_a_nodes.txt")
    if os.path.isfile(nodes):
        time, wave = clock.read_columns(nodes, ["clk", "vdd", "vcap", "pbias", "vth", "vtl"])
        plt, figure, axes = new_figure(3)
        axes[0].plot(time * 1e6, wave["clk"], color="tab:blue", linewidth=0.8, label="CLK")
        axes[0].plot(time * 1e6, wave["vdd"], color="tab:gray", linewidth=1, label="VDD")
        axes[0].set_ylabel("V")
        axes[1].plot(time * 1e6, wave["vcap"], color="tab:blue", linewidth=0.8, label="vcap")
        axes[1].plot(time * 1e6, wave["vth"], color="tab:red", label="V_TH")
        axes[1].plot(time * 1e6, wave["vtl"], color="tab:green", label="V_TL")
        axes[1].set_ylabel("V")
        axes[1].set_ylim(-0.05, 1.0)
        axes[2].plot(time * 1e6, wave["vdd"] - wave["pbias"], color="tab:purple", linewidth=1,
                     label="VDD less pbias")
        axes[2].set_ylabel("V")
        shown = "CLK and VDD (top), vcap and the thresholds (middle) and the PMOS mirrors' gate drive (bottom)"
    else:
        time, wave = clock.read_columns(os.path.join(folder, "startup_a.txt"), ["clk"])
        plt, figure, axes = new_figure(1)
        axes[0].plot(time * 1e6, wave["clk"], color="tab:blue", linewidth=0.8, label="CLK")
        axes[0].set_ylabel("V")
        shown = "CLK alone, because the bench saves no inner node"
    # place the legends over the hold-off, where no trace runs
    for axis, height in zip(axes, (0.5, 0.28, 0.5)):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(0.15, height), ncol=3)
    axes[-1].set_xlabel("time from the ramp's start (us)")
    save(plt, figure, path)
    return (f"Start-up in range A after a 10 us supply ramp to 3.0 V with EN tied to VDD: {shown} "
            f"({source.describe('startup', ['tt'])}).")


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from a signoff run.")
    parser.add_argument("run", help="run folder, such as build/signoff/himosc")
    parser.add_argument("commit", help="commit that the run was made on")
    parser.add_argument("--bench", nargs=3, action="append", default=[], metavar=("NAME", "FOLDER", "COMMIT"),
                        help="take one bench from another run folder, such as a signoff sim run")
    parser.add_argument("--model", default="build/model/sweep.csv", help="model sweep (corner, range, temp_c, freq_hz)")
    parser.add_argument("--model-run", help="the run that made the model sweep, for the caption")
    parser.add_argument("--config", default="signoff/himosc.toml")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args(argv[1:])

    try:
        vdd = corner_vdd(datasheet_table.load_config(args.config))
        main_source = Source(args.run, args.commit, "signoff run")
        sources = {name: Source(folder, commit, "signoff sim") for name, folder, commit in args.bench}

        def source(bench):
            return sources.get(bench, main_source)

        # draw each plot and keep its caption
        plots = [
            ("datasheet_temperature.png", "Frequency against temperature",
             lambda path: plot_temperature(source("drift"), vdd, args.model, path, args.model_run)),
            ("datasheet_supply.png", "Frequency against supply",
             lambda path: plot_supply(source("supply"), vdd, path)),
            ("datasheet_tcap.png", "Timing capacitor",
             lambda path: plot_tcap(source("tcap_cv"), path)),
            ("datasheet_startup.png", "Start-up",
             lambda path: plot_startup(source("startup"), vdd, path)),
        ]
        lines = [f".. Generated by doc/plots.py from the signoff run {os.path.basename(os.path.normpath(args.run))} "
                 f"of commit {args.commit}. Do not edit.", "",
                 "The plots below are drawn by ``doc/plots.py``.", ""]
        for name, title, draw in plots:
            print(f"plots: drawing {name}")
            caption = draw(os.path.join(args.output, name))
            lines += [f".. figure:: {name}", f"   :alt: {title}", "", f"   {caption}", ""]
    except (PlotError, clock.MeasureError, datasheet_table.TableError, OSError, KeyError, ValueError) as error:
        print(f"Error: {error}")
        return 1

    # write the captions
    path = os.path.join(args.output, "datasheet_plots.rst")
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines))
    print(f"plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
