#!/usr/bin/env python3
"""Rejection over every code and both knees, tabulated from psrr runs of make sweep-rejection."""

import re
import sys
from pathlib import Path

import labelled_runs

LINE = re.compile(r"^vknee (?P<knee>\d+(?:\.\d+)?) code (?P<code>\d+): ilaser (?P<ilaser>\S+) A, "
                  r"worst to 10 MHz (?P<peak>\S+) dB, at 100 MHz (?P<at100>\S+) dB$")

CODES = range(4, 25)
LIMIT = -30.0
KNEES = ("1.0", "1.3")


class SweepError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: '{text}' is not a number") from None
    if value != value:
        raise SweepError(f"{where}: not a number")
    return value


def read_log(path):
    """Rejection to 10 MHz and at 100 MHz for every knee and code of one run's log."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no run log")
    found = {}
    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("vknee "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SweepError(f"{path}:{number_of_line}: unreadable line '{line.strip()}'")
        key = (match["knee"], int(match["code"]))
        where = f"{path}:{number_of_line}"
        found[key] = (number(match["peak"], where), number(match["at100"], where))
    missing = [f"knee {knee} code {code}" for knee in KNEES for code in CODES
               if (knee, code) not in found]
    if missing:
        raise SweepError(f"{path}: no result for {', '.join(missing[:4])}"
                         + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def make_table_at_limit(runs, run_text):
    """The table alone: misses are recorded in it, not turned into an error."""
    text, _ = make_table(runs, LIMIT, run_text)
    return text


def make_table(runs, limit, run_text):
    """Markdown table, a row a code, the worse knee at each corner, and the count of misses."""
    results = {name: read_log(path) for name, path in runs}
    lines = [f"Run: {run_text}. Worst rejection from 1 Hz to 10 MHz over both knees, in dB "
             f"(limit {limit:g} dB).", ""]
    lines.append("| code | I_laser (mA) | " + " | ".join(name for name, _ in runs) + " |")
    lines.append("|---" * (2 + len(runs)) + "|")
    misses = 0
    worst = {name: None for name, _ in runs}
    for code in CODES:
        cells = []
        for name, _ in runs:
            value = max(results[name][(knee, code)][0] for knee in KNEES)
            if worst[name] is None or value > worst[name][0]:
                worst[name] = (value, code)
            if value > limit:
                misses += 1
                cells.append(f"**{value:.1f} miss**")
            else:
                cells.append(f"{value:.1f}")
        lines.append(f"| {code} | {code * 0.5:g} | " + " | ".join(cells) + " |")
    lines.append("| worst | | " + " | ".join(f"{value:.1f} (code {code})"
                                              for value, code in worst.values()) + " |")
    lines.append("")
    lines.append(f"{misses} of {len(CODES) * len(runs)} values miss the limit.")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    return labelled_runs.table_main(argv, __doc__, "CORNER=RUN_LOG", make_table_at_limit,
                                    SweepError, "sweep_table")


if __name__ == "__main__":
    sys.exit(main())
