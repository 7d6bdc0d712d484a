"""Model records: temperature sweep and frequency yield"""

import csv
import glob
import os
import re
import sys

import numpy as np

from .oscillator import Corner, frequency
from .params import NAMES, ParameterError, check, load

SPREAD = {"a": (80e3, 120e3), "b": (20e3, 30e3)}
MISMATCH_SIGMA_OVER_MEAN = 0.03
DRAWS = 1000
SEED = 1


def runs(folder):
    """Run folders of one signoff sim of model_params, by name."""
    found = sorted(glob.glob(os.path.join(folder, "spec", "model_params", "*")))
    if not found:
        raise ParameterError(f"no model_params runs under {folder}")
    return found


def corner_file(run, range_name):
    """The parameter file of one run and range."""
    matches = glob.glob(os.path.join(run, f"model_*_{range_name}.txt"))
    if len(matches) != 1:
        raise ParameterError(f"{run} holds {len(matches)} parameter files of range {range_name.upper()}")
    return matches[0]


def sweep(csv_path, folders):
    """Frequency against temperature in both ranges, from the parameters alone.

    A point may be run again in a later folder: the last complete run of each corner and
    temperature counts. A point with no complete run is left out of the file and fails.
    """
    points, missing = {}, set()
    for folder in folders:
        for run in runs(folder):
            match = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", os.path.basename(run))
            if not match:
                raise ParameterError(f"{run} is not a temperature point")
            key = (match[1], float(match[2]))
            if not glob.glob(os.path.join(run, "model_*_b.txt")):
                missing.add(key)
                continue
            points[key] = run
    lost = sorted(missing - set(points))
    rows = []
    for (name, temp), run in points.items():
        for range_name in ("a", "b"):
            corner = Corner.from_values(load(corner_file(run, range_name)))
            rows.append((name, range_name.upper(), temp, frequency(corner)))
    rows.sort(key=lambda row: (row[0], row[1], row[2]))
    os.makedirs(os.path.dirname(csv_path) or ".", exist_ok=True)
    with open(csv_path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "range", "temp_c", "freq_hz"])
        writer.writerows((name, range_name, f"{temp:g}", f"{freq:.6g}") for name, range_name, temp, freq in rows)
    print(f"records: {len(rows)} points in {csv_path}")

    # box drift over -20 to 85 C against the 27 C value, interpolated
    print("| Corner | Range | Coldest | 27 C | Hottest | Box drift ppm/C | Points |")
    print("|---|---|---|---|---|---|---|")
    for name in sorted({row[0] for row in rows}):
        for range_name in ("A", "B"):
            points = [(temp, freq) for corner, rng, temp, freq in rows if corner == name and rng == range_name]
            temps, freqs = np.array(points).T
            middle = float(np.interp(27, temps, freqs))
            box = (freqs.max() - freqs.min()) / (middle * (temps.max() - temps.min())) * 1e6
            print(f"| {name} | {range_name} | {freqs[0]:.1f} Hz at {temps[0]:g} C | {middle:.1f} Hz | "
                  f"{freqs[-1]:.1f} Hz at {temps[-1]:g} C | {box:.0f} | {len(temps)} |")

    # write what is complete, then fail on any point without a complete run
    if lost:
        raise ParameterError(f"no complete run at {', '.join(f'{name} {temp:g} C' for name, temp in lost)}")


def samples(folder, range_name):
    """Parameter vectors of every mismatch sample, one row each."""
    return np.array([[load(corner_file(run, range_name))[name] for name in NAMES] for run in runs(folder)])


def draw(vectors, count, rng):
    """Draws from the normal distribution with the samples' mean and covariance."""
    mean = vectors.mean(axis=0)
    deviations = (vectors - mean) / np.sqrt(len(vectors) - 1)
    return mean, mean + rng.standard_normal((count, len(vectors))) @ deviations


def yield_estimate(sample_folder, corner_folders):
    """Frequency yield of 1000 draws against the spread and mismatch rows."""
    rng = np.random.default_rng(SEED)
    print(f"| Range | Corner | Mean Hz | Sigma/mean | Spread limits | Inside |")
    print("|---|---|---|---|---|---|")
    for range_name in ("a", "b"):
        vectors = samples(sample_folder, range_name)
        if len(vectors) < 3:
            raise ParameterError(f"{len(vectors)} mismatch samples, 3 or more needed")
        mean, draws = draw(vectors, DRAWS, rng)
        bases = {"tt": mean}
        for folder in corner_folders:
            for run in runs(folder):
                values = load(corner_file(run, range_name))
                bases[os.path.basename(run).split("_temp")[0].split("_vdd")[0]] = np.array([values[name] for name in NAMES])
        low, high = SPREAD[range_name]
        for name, base in bases.items():
            freqs = []
            for vector in draws - mean + base:
                try:
                    freqs.append(frequency(Corner.from_values(check(dict(zip(NAMES, vector))))))
                except ParameterError:
                    freqs.append(np.nan)
            freqs = np.array(freqs)
            inside = np.mean((freqs >= low) & (freqs <= high))
            ratio = np.nanstd(freqs) / np.nanmean(freqs)
            print(f"| {range_name.upper()} | {name} | {np.nanmean(freqs):.1f} | {100 * ratio:.2f}% "
                  f"(row {100 * MISMATCH_SIGMA_OVER_MEAN:.0f}%) | {low / 1e3:g} to {high / 1e3:g} kHz | {100 * inside:.1f}% |")


def main(arguments):
    if len(arguments) >= 3 and arguments[0] == "sweep":
        sweep(arguments[1], arguments[2:])
    elif len(arguments) >= 2 and arguments[0] == "yield":
        yield_estimate(arguments[1], arguments[2:])
    else:
        raise ParameterError("usage: python3 -m model.records sweep CSV FOLDER... | yield SAMPLES [CORNERS...]")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ParameterError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
