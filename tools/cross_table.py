#!/usr/bin/env python3
"""Table of the benches' figures at the crossings of the corners, from signoff sim runs."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from results_table import TableError, badness, holds, limit_text, load_rows

# run folders are BENCH/CORNER_TEMPC_VDDV[_VDD2V]; the vdd2 bench sweeps Vdd2 itself
RUN_NAME = re.compile(r"^(?P<corner>\w+?)_(?P<temp>-?\d+(?:\.\d+)?)C"
                      r"_(?P<vdd>\d+(?:\.\d+)?)V(?:_(?P<vdd2>\d+(?:\.\d+)?)V)?$")

SOURCE = {"schematic": "schematic", "extracted": "extracted layout", "model": "model"}

NOT_RUN = "not run"


class Run:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.bench = self.folder.parent.name
        match = RUN_NAME.match(self.folder.name)
        if not match:
            raise TableError(f"{folder}: not a run folder (BENCH/CORNER_TEMPC_VDDV[_VDD2V])")
        self.corner = match["corner"]
        self.temp = float(match["temp"])
        self.vdd = float(match["vdd"])
        self.vdd2 = float(match["vdd2"]) if match["vdd2"] else None

    def covers(self, condition):
        corner, temp, vdd, vdd2 = condition
        return ((self.corner, self.temp, self.vdd) == (corner, temp, vdd)
                and self.vdd2 in (None, vdd2))


def parse_where(where):
    """'ss_wcs temp=85.0 vdd=2.375 vdd2=2.7' as a corner and a dict of floats."""
    words = where.split()
    if not words:
        raise ValueError("empty place")
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        settings[name] = float(value)
    return words[0], settings


def read_run(run, row_names):
    """Each figure's value at this run, or the reason it has none."""
    failed = {}
    rc_path = run.folder / "rc"
    if not rc_path.is_file():
        return {name: "missing" for name in row_names}, set()
    rc = rc_path.read_text().strip()
    if rc != "0":
        return {name: f"run failed ({rc or 'no status'})" for name in row_names}, set()

    values_path = run.folder / "spec" / "values.csv"
    if not values_path.is_file():
        return {name: "missing" for name in row_names}, set()

    found, netlists = {}, set()
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            return {name: "unparsed" for name in row_names}, set()
        for record in reader:
            name = record["row"]
            if name not in row_names:
                continue
            try:
                corner, settings = parse_where(record["where"] or "")
                value = float(record["value"])
            except (TypeError, ValueError):
                failed[name] = "unparsed"
                continue
            if not math.isfinite(value):
                failed[name] = "unparsed"
                continue
            expected = {"temp": run.temp, "vdd": run.vdd}
            if run.vdd2 is not None:
                expected["vdd2"] = run.vdd2
            if corner != run.corner or any(settings.get(key) != want
                                           for key, want in expected.items()):
                failed[name] = "wrong place"
                continue
            found.setdefault(name, []).append(value)
            netlists.add(record.get("netlist") or "")

    result = {}
    for name in row_names:
        if name in failed:
            result[name] = failed[name]
        elif name in found:
            result[name] = found[name]
        else:
            result[name] = "missing"
    return result, netlists


def figure_limits(figure, limit_rows):
    """The tightest bounds that the non-stretch rows put on a figure."""
    low = [row["min"] for row in limit_rows
           if row.get("figure") == figure and not row.get("stretch") and "min" in row]
    high = [row["max"] for row in limit_rows
            if row.get("figure") == figure and not row.get("stretch") and "max" in row]
    units = [row["unit"] for row in limit_rows if row.get("figure") == figure and row.get("unit")]
    limit = {"name": figure}
    if low:
        limit["min"] = max(low)
    if high:
        limit["max"] = min(high)
    return limit, units[0] if units else ""


def make_table(runs, config, limit_files, run_text, root="."):
    runs = [Run(folder) for folder in runs]
    if not runs:
        raise TableError("no runs given")

    # figures of the benches that ran, in the configuration's order
    columns = []
    for row in load_rows(config, root):
        bench = row["figure"].split(".")[0]
        if any(run.bench == bench for run in runs):
            columns.append((row["name"], row["figure"], bench))
    benches_with_rows = {bench for _, _, bench in columns}
    unlisted = sorted({run.bench for run in runs} - benches_with_rows)
    if unlisted:
        raise TableError(f"no row of {config} takes a figure of {', '.join(unlisted)}")

    limit_rows = []
    for name in limit_files + [config]:
        limit_rows += load_rows(name, root)
    limits = {figure: figure_limits(figure, limit_rows) for _, figure, _ in columns}

    # one row a condition; a run without vdd2 serves both ends of Vdd2
    conditions = sorted({(run.corner, run.temp, run.vdd, run.vdd2) for run in runs
                         if run.vdd2 is not None})
    for run in runs:
        if run.vdd2 is None and not any(run.covers(c) for c in conditions):
            conditions.append((run.corner, run.temp, run.vdd, None))
    conditions.sort(key=lambda c: (c[0], c[1], c[2], -1 if c[3] is None else c[3]))

    results, netlists = {}, set()
    for run in runs:
        names = {name for name, _, bench in columns if bench == run.bench}
        results[run], used = read_run(run, names)
        netlists |= used

    table, failures, misses = [], 0, 0
    worst = {figure: None for _, figure, _ in columns}
    trouble = {figure: None for _, figure, _ in columns}
    for condition in conditions:
        cells = []
        for name, figure, bench in columns:
            limit, _ = limits[figure]
            judged = "min" in limit or "max" in limit
            covering = [run for run in runs if run.bench == bench and run.covers(condition)]
            if not covering:
                cells.append(NOT_RUN)
                continue
            outcome = results[covering[0]][name]
            if isinstance(outcome, str):
                cells.append(f"**{outcome}**")
                failures += 1
                trouble[figure] = trouble[figure] or outcome
                continue
            if not judged:
                cells.append(f"**{outcome[0]:.4g} no limit**")
                failures += 1
                trouble[figure] = trouble[figure] or "no limit"
                continue
            value = max(outcome, key=lambda v: badness(limit, v))
            if worst[figure] is None or badness(limit, value) > badness(limit, worst[figure]):
                worst[figure] = value
            if holds(limit, value):
                cells.append(f"{value:.4g}")
            else:
                cells.append(f"**{value:.4g} miss**")
                misses += 1
        corner, temp, vdd, vdd2 = condition
        vdd2_text = "2.2 to 2.7 swept" if vdd2 is None else f"{vdd2:g}"
        table.append([corner, f"{temp:g}", f"{vdd:g}", vdd2_text] + cells)

    limit_cells, worst_cells = [], []
    for _, figure, _ in columns:
        limit, unit = limits[figure]
        judged = "min" in limit or "max" in limit
        limit_cells.append(f"{limit_text(limit)} {unit}".strip() if judged else "**none**")
        if trouble[figure]:
            worst_cells.append(f"**{trouble[figure]}**")
        elif worst[figure] is None:
            worst_cells.append(NOT_RUN)
        elif holds(limit, worst[figure]):
            worst_cells.append(f"{worst[figure]:.4g}")
        else:
            worst_cells.append(f"**{worst[figure]:.4g} miss**")

    sources = " and ".join(sorted(SOURCE.get(kind, kind or "unknown netlist") for kind in netlists))
    lines = [f"Run: {run_text}. Figures from the {sources or 'runs, none read'}.", ""]
    lines.append("| Corner | Temp (C) | Vdd1 (V) | Vdd2 (V) | "
                 + " | ".join(figure for _, figure, _ in columns) + " |")
    lines.append("|---" * (4 + len(columns)) + "|")
    lines.append("| limit | | | | " + " | ".join(limit_cells) + " |")
    lines.append("| worst | | | | " + " | ".join(worst_cells) + " |")
    for cells in table:
        lines.append("| " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"{misses} values miss the specification's limit, {failures} are missing "
                 "or unreadable.")
    return "\n".join(lines) + "\n", misses + failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders BENCH/CORNER_TEMPC_VDDV[_VDD2V]")
    parser.add_argument("--config", default="benches/crossings.toml",
                        help="configuration the runs came from, its rows name the figures")
    parser.add_argument("--limits", action="append", default=[],
                        help="configuration or limits file whose rows bound the figures")
    parser.add_argument("--run", required=True, help="which run made the values")
    parser.add_argument("-o", "--output", help="write the table here, not to stdout")
    args = parser.parse_args(argv)
    try:
        table, failed = make_table(args.runs, args.config, args.limits, args.run)
    except (OSError, KeyError, TableError, tomllib.TOMLDecodeError) as error:
        print(f"cross_table: {error}", file=sys.stderr)
        return 1
    if args.output:
        Path(args.output).write_text(table)
    else:
        sys.stdout.write(table)
    if failed:
        print(f"cross_table: {failed} figures miss or are missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
