"""Datasheet results table"""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
SCALES = {"Hz": (1e3, "kHz")}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


def load_config(path):
    """Read a configuration and the files that it includes, included rows first."""
    if not os.path.isfile(path):
        raise TableError(f"no configuration {path}")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    merged = {"spec": [], "goal": [], "corner": [], "cell": [], "bench": []}
    include = config.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        part = load_config(name)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_markdown_table(path):
    """Rows of the first Markdown table in a file, as dictionaries keyed by its header."""
    if not os.path.isfile(path):
        raise TableError(f"no table {path}")
    lines = [line.strip() for line in open(path, encoding="utf-8") if line.strip().startswith("|")]
    if len(lines) < 2 or not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1]):
        raise TableError(f"{path} holds no Markdown table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a row has {len(cells)} cells, {len(header)} expected")
        rows.append(dict(zip(header, cells)))
    return rows


def read_values(path):
    """Figures of a run, grouped by row name."""
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_COLUMNS:
            raise TableError(f"{path} has columns {reader.fieldnames}, {VALUE_COLUMNS} expected")
        values = {}
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
            if not math.isfinite(number):
                raise TableError(f"{path}: row {line['row']} is not finite")
            values.setdefault(line["row"], []).append((line["where"], number))
    return values


def read_pending(path):
    """Open items as (key, reason) pairs, in file order."""
    if not os.path.isfile(path):
        return []
    items = []
    for line in open(path, encoding="utf-8"):
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


def bench_leaves(run):
    """Leaves that each bench of a run simulated, split into extracted and schematic ones."""
    netlists = os.path.join(run, "netlists")
    extracted = set()
    if os.path.isdir(netlists):
        for name in os.listdir(netlists):
            if name.endswith(".spice") and not name.endswith(".schematic.spice"):
                extracted.add(name[: -len(".spice")])
    leaves = {}
    spec = os.path.join(run, "spec")
    for bench in sorted(os.listdir(spec)) if os.path.isdir(spec) else []:
        folders = sorted(os.listdir(os.path.join(spec, bench))) if os.path.isdir(os.path.join(spec, bench)) else []
        for folder in folders:
            cells = os.path.join(spec, bench, folder, "cells.spice")
            if os.path.isfile(cells):
                names = re.findall(r"^\.subckt\s+(\S+)", open(cells, encoding="utf-8").read(), re.M | re.I)
                leaves[bench] = ([name for name in names if name in extracted],
                                 [name for name in names if name not in extracted])
                break
    return leaves


def netlist_mark(bench, leaves):
    """model, schematic, the drawn leaves that were extracted beside the schematic ones, or not run."""
    if bench == "model":
        return "model"
    if bench not in leaves:
        return "not run"
    extracted, schematic = leaves[bench]
    drawn = ", ".join(name.replace("himosc_", "") for name in extracted)
    if not extracted:
        return "schematic"
    return f"schematic, {drawn} extracted" if schematic else f"{drawn} extracted"


def split_where(where):
    """Corner and the rest of a values.csv place, such as 'ss_cold temp=27 vdd=3.0'."""
    corner, _, rest = where.replace(",", " ", 1).partition(" ")
    return corner, rest.strip()


def number(value, unit):
    scale, _ = SCALES.get(unit, (1, unit))
    return f"{value / scale:.4g}"


def shown_unit(unit):
    return SCALES.get(unit, (1, unit))[1]


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    suffix = f" {shown_unit(unit)}" if unit else ""
    if low is not None and high is not None:
        return f"{number(low, unit)} to {number(high, unit)}{suffix}"
    if low is not None:
        return f"at least {number(low, unit)}{suffix}"
    return f"at most {number(high, unit)}{suffix}"


def run_text(row):
    """Bench and configuration of a row, as run."""
    bench = row["figure"].split(".")[0]
    parts = [bench]
    at = row.get("at", {})
    if "vdd" in at:
        parts.append(f"{at['vdd']} V")
    if "temp" in at:
        parts.append(f"{at['temp']} C")
    if "samples" in row:
        parts.append(f"{row['samples']} mismatch samples, {row.get('statistic', 'every sample')}")
    return ", ".join(parts)


def status_text(name, label, table, pending_keys, config_name):
    if label not in table:
        status = "not run"
    else:
        words = table[label]["Status"]
        status = words.split(" on the ")[0].replace(" (stretch)", "")
        if "(stretch)" in words:
            status += ", stretch"
    if f"{config_name}:spec:{name}" in pending_keys:
        status += ", pending"
    return status


def corner_cells(figures, unit):
    """Figure text for each corner column; a statistic with two bounds reads 'low to high'."""
    cells = {corner: [] for corner in CORNERS}
    for where, value in figures:
        corner, _ = split_where(where)
        if corner not in cells:
            raise TableError(f"figure at an unknown corner {where!r}")
        cells[corner].append(value)
    return {corner: " to ".join(number(value, unit) for value in sorted(found)) for corner, found in cells.items()}


def rst_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def build(run, commit, config_path, pending_path):
    """Lines of the generated results file."""
    config_name = os.path.splitext(os.path.basename(config_path))[0]
    config = load_config(config_path)
    table = {row["Row"]: row for row in read_markdown_table(os.path.join(run, "spec", "table.md"))}
    values = read_values(os.path.join(run, "spec", "values.csv"))
    pending_keys = {key for key, _ in read_pending(pending_path)}
    leaves = bench_leaves(run)
    if not config["spec"]:
        raise TableError(f"{config_path} has no [[spec]] rows")

    # check that every figure of the run belongs to a row
    names = [row["name"] for row in config["spec"]]
    unknown = sorted(set(values) - set(names))
    if unknown:
        raise TableError(f"the run has figures of rows that {config_path} does not hold: {', '.join(unknown)}")

    run_name = os.path.basename(os.path.normpath(run))
    lines = [f".. Generated by doc/datasheet_table.py from the signoff run {run_name} of commit {commit}. "
             "Do not edit.", ""]
    lines.append(f"The tables below are generated by ``doc/datasheet_table.py`` from the signoff run of "
                 f"``{os.path.basename(config_path)}`` on commit {commit}. Figures are in the unit of the limit.")
    lines.append("")

    # write the main table
    rows = []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        label = row.get("about", row["name"])
        cells = corner_cells(values.get(row["name"], []), row.get("unit", ""))
        judged = row.get("corners", list(CORNERS))
        for corner in CORNERS:
            if not cells[corner]:
                cells[corner] = "not judged" if corner not in judged else ""
        rows.append([f"``{row['name']}``", limit_text(row), cells["tt"], cells["ss_cold"], cells["ff_hot"],
                     netlist_mark(bench, leaves), run_text(row),
                     status_text(row["name"], label, table, pending_keys, config_name)])
    lines += rst_table(["Row", "Limit", "tt", "ss_cold", "ff_hot", "Netlist", "Run", "Status"], rows,
                       [16, 14, 10, 10, 10, 10, 18, 12])

    # add the goals from the report
    if config["goal"]:
        report = os.path.join(run, "report.json")
        figures = {}
        if os.path.isfile(report):
            with open(report, encoding="utf-8") as handle:
                figures = json.load(handle).get("figures", {})
        goal_rows = []
        for goal in config["goal"]:
            value = figures.get(goal["figure"])
            shown = "not in this run" if value is None else f"{value:.4g}"
            formula = goal["value"].replace("spec.", "")
            goal_rows.append([f"``{goal['figure']}``", f"``{formula}``", limit_text(goal), shown])
        lines.append("The goals compare rows with each other:")
        lines.append("")
        lines += rst_table(["Goal", "Ratio", "Limit", "Value"], goal_rows, [20, 40, 20, 20])

    lines += further_lines(run, leaves)

    # list the leaves of each bench
    bench_rows = []
    for bench, (extracted, schematic) in sorted(leaves.items()):
        bench_rows.append([bench, ", ".join(extracted) or "none", ", ".join(schematic) or "none"])
    lines.append("A row's netlist names the drawn leaves that its bench simulated from their extracted "
                 "netlists, the other leaves being schematic. The leaves of each bench were simulated as follows:")
    lines.append("")
    lines += rst_table(["Bench", "Extracted", "Schematic"], bench_rows, [20, 40, 40])

    # define every row
    lines.append("The rows measure the following figures:")
    lines.append("")
    for row in config["spec"]:
        text = row.get("about") or row.get("reason") or stretch_text(row, config["spec"])
        lines.append(f"``{row['name']}`` (``{row['figure']}``)")
        lines.append(f"   {text[0].upper() + text[1:]}.")
        lines.append("")
    return lines


# figures that clock.py prints beside those of the rows, with their bench, unit and words
FURTHER = [
    ("freq_a", "idd_ua", "uA", "supply current, range A"),
    ("freq_a", "iref_ua", "uA", "current drawn from VREF, range A"),
    ("freq_a", "freq_b_hz", "Hz", "range B frequency after the switch at the end of the run"),
    ("startup", "osc_a_us", "us", "start-up after a 10 us supply ramp, range A"),
    ("startup", "osc_b_us", "us", "start-up after a 10 us supply ramp, range B"),
    ("enable_toggle", "restart_us", "us", "first rising CLK edge after EN rises again"),
    ("supply", "ramp_vdd_first_rise_v", "V", "VDD at the first rising CLK edge on a 1 ms ramp"),
]


def post_figures(run, bench, corner):
    """Figures that a bench's script printed at one corner, or none."""
    path = os.path.join(run, "spec", bench, corner, "post.log")
    figures = {}
    if os.path.isfile(path):
        for line in open(path, encoding="utf-8"):
            name, equals, value = line.partition(" = ")
            if equals:
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    raise TableError(f"{path}: {name.strip()} has no number") from None
    return figures


def further_lines(run, leaves):
    rows = []
    for bench, name, unit, words in FURTHER:
        cells = [number(post_figures(run, bench, corner)[name], unit)
                 if name in post_figures(run, bench, corner) else "" for corner in CORNERS]
        if any(cells):
            rows.append([words, *cells, shown_unit(unit), netlist_mark(bench, leaves), f"{bench}, ``{name}``"])
    if not rows:
        return []
    lines = ["The benches print further figures that no row holds:", ""]
    return lines + rst_table(["Figure", "tt", "ss_cold", "ff_hot", "Unit", "Netlist", "Run"], rows,
                             [30, 10, 10, 10, 8, 12, 20])


def stretch_text(row, rows):
    """Definition of a row that has no words of its own."""
    same = [other["name"] for other in rows if other["figure"] == row["figure"] and other is not row]
    if same:
        return f"the figure of {same[0]}, held to a stretch limit that is printed and gates nothing"
    return "a stretch limit, printed, which gates nothing"


def pending_lines(pending_path):
    items = read_pending(pending_path)
    if not items:
        return ["No item is open.", ""]
    rows = [[f"``{key}``", reason] for key, reason in items]
    return [f".. Generated by doc/datasheet_table.py from {pending_path}. Do not edit.", ""] + \
        rst_table(["Item", "Reason"], rows, [25, 75])


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's results table from a signoff run.")
    parser.add_argument("run", help="run folder, such as build/signoff/himosc")
    parser.add_argument("commit", help="commit that the run was made on")
    parser.add_argument("--config", default="signoff/himosc.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--output", default="doc/datasheet_table.rst")
    parser.add_argument("--pending-output", default="doc/datasheet_pending.rst")
    args = parser.parse_args(argv[1:])
    try:
        print(f"datasheet_table: reading {args.run}")
        lines = build(args.run, args.commit, args.config, args.pending)
        opened = pending_lines(args.pending)
    except (TableError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"Error: {error}")
        return 1
    for path, text in ((args.output, lines), (args.pending_output, opened)):
        with open(path, "w", encoding="utf-8") as handle:
            handle.write("\n".join(text))
        print(f"datasheet_table: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
