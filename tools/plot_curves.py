#!/usr/bin/env python3
"""Plots of the main curves from the data files that the vdd2, psrr, wake and model benches write."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

import labelled_runs

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_columns(path):
    """Columns of an ngspice wrdata file; every row must have the same count."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers")
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise ValueError(f"{path}: empty or ragged")
    return list(zip(*rows))


def knee_code_curves(folder, prefix):
    """(label, line style, columns) of each knee and code that a bench wrote."""
    for knee in ("1.0", "1.3"):
        for code in (4, 14, 24):
            columns = read_columns(Path(folder) / f"{prefix}-k{knee}-c{code}.txt")
            style = "-" if knee == "1.0" else "--"
            yield f"{0.5 * code:g} mA, knee {knee} V", style, columns


def finish(fig, axis, xlabel, ylabel, out):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def finish_stack(fig, top, bottom, top_label, bottom_label, xlabel, out):
    top.set_ylabel(top_label)
    bottom.set_ylabel(bottom_label)
    bottom.set_xlabel(xlabel)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    top.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def plot_vdd2(folders, out):
    fig, axes = plt.subplots(1, len(folders), figsize=(3.2 * len(folders), 3.4), sharey=True,
                             squeeze=False)
    for axis, (corner, folder) in zip(axes[0], folders):
        for label, style, (vdd2, current, *_) in knee_code_curves(folder, "vdd2"):
            axis.plot(vdd2, [100 * (i / current[0] - 1) for i in current], style, label=label)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("Vdd2 (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("laser current change (%)")
    axes[0][-1].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out, dpi=110)


def plot_psrr(folder, out):
    fig, axis = plt.subplots(figsize=(5, 3.4))
    for label, style, (frequency, rejection, *_) in knee_code_curves(folder, "psrr"):
        axis.semilogx(frequency, rejection, style, label=label)
    axis.axhline(-30, color="k", linewidth=0.8)
    finish(fig, axis, "frequency (Hz)", "(dI/I)/dVdd1 (dB re 1/V)", out)


def plot_wake(folders, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for label, folder in folders:
        columns = read_columns(Path(folder) / "wake.txt")
        time = [t * 1e6 for t in columns[0]]
        top.plot(time, [i * 1e3 for i in columns[1]], label=label)
        bottom.plot(time, columns[3], label=label)
    finish_stack(fig, top, bottom, "laser current (mA)", "Vz (V)",
                 "time (us), pd released at 0.2 us", out)


def read_comparison(path):
    """Rows of the model bench's comparison of model and transistors over Vdd2."""
    needed = ("vknee", "code", "vdd2", "ilaser_transistors", "ilaser_model")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(needed) <= set(reader.fieldnames):
            raise ValueError(f"{path}: header lacks {', '.join(needed)}")
        try:
            rows = [{name: float(row[name]) for name in needed} for row in reader]
        except (TypeError, ValueError):
            raise ValueError(f"{path}: not a table of numbers") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def plot_model(path, out):
    rows = read_comparison(path)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.6), sharex=True)
    curves = sorted({(row["vknee"], row["code"]) for row in rows})
    for knee, code in curves:
        points = sorted((row["vdd2"], row["ilaser_transistors"], row["ilaser_model"])
                        for row in rows if (row["vknee"], row["code"]) == (knee, code))
        vdd2 = [point[0] for point in points]
        style = "-" if knee < 1.15 else "--"
        label = f"{0.5 * code:g} mA, knee {knee:.1f} V"
        line, = top.plot(vdd2, [1e3 * point[1] for point in points], style, label=label)
        top.plot(vdd2, [1e3 * point[2] for point in points], "o", color=line.get_color(),
                 markersize=3)
        bottom.plot(vdd2, [100 * (point[2] - point[1]) / 12e-3 for point in points], style,
                    color=line.get_color())
    finish_stack(fig, top, bottom, "laser current (mA)", "model - transistors (% of 12 mA)",
                 "Vdd2 (V); lines transistors, dots model", out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vdd2", nargs="+", required=True,
                        help="CORNER=FOLDER of vdd2 runs")
    parser.add_argument("--psrr", required=True, help="run folder of the psrr bench")
    parser.add_argument("--wake", nargs="+", required=True, help="LABEL=FOLDER of wake runs")
    parser.add_argument("--model", required=True, help="comparison.csv of a model run")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_vdd2(labelled_runs.pairs(args.vdd2, "CORNER=FOLDER"), out / "vdd2.png")
        plot_psrr(args.psrr, out / "psrr.png")
        plot_wake(labelled_runs.pairs(args.wake, "LABEL=FOLDER"), out / "wake.png")
        plot_model(args.model, out / "model.png")
    except (OSError, ValueError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
