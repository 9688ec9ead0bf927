#!/usr/bin/env python3
"""Nodesets for the core benches, from the operating points that benches/nodesets.sp writes.

Every whole-core operating point needs about 2,000 Newton iterations of gmin stepping from a
cold start: the kit's npn13G2 (VBIC with self-heating) converges slowly, and direct iteration
and sweep continuation give up. From a nodeset near the answer the same point takes about 15
iterations. The nodesets only start Newton's method: the answer is the circuit's own, and a
condition with no entry, or an entry left stale by a change in the circuit, falls back to
gmin stepping and costs time, not accuracy.

Each entry holds one condition, keyed by the corner's Vdd1, the temperature, the Vdd2 that
the operating point starts at, the code and the knee. The servo bench's points carry the laser's
knee and series resistance and both trims in their names, and go into a file of their own,
because only that bench defines those parameters. Its entries hold one point with both trims at
zero and one at the trims that the bench found, which starts every trimmed point it visits: a
few trim steps move the core's nets by millivolts, where a cold start at a new trim setting
needs gmin stepping and can fail. The core's nets are set, the mirror
array's extracted inner nets with them (at 27 and 85 C the points do not converge without
them), but no device-internal node and none of the bench's own, so that every bench with the
same core and drive can include the file. ngspice ignores, with a warning, a nodeset on a net
that a netlist does not have, as after a change in the array's layout or with its schematic.
"""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:e-?\d+)?"
RAW_NAME = re.compile(r"^op-t(?P<temp>-?\d+(?:\.\d+)?)-(?P<supply>corner|start)"
                      r"-k(?P<knee>\d+(?:\.\d+)?)-c(?P<code>\d+)"
                      rf"(?:-l(?P<lknee>{NUMBER})-r(?P<rs>{NUMBER})"
                      r"-kt(?P<kt>-?\d+)-st(?P<st>-?\d+))?\.raw$")
KEEP = re.compile(r"^v\((?:xcore\.[^#()]+|cath|vz|xlaser\.j)\)$")
PER_LINE = 6


class NodesetError(Exception):
    pass


def read_raw(path):
    """Names and values of a one-point ASCII raw file from ngspice's write."""
    path = Path(path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise NodesetError(f"{path}: not an ASCII raw file") from None
    if points != 1:
        raise NodesetError(f"{path}: {points} points, an operating point has one")
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NodesetError(f"{path}: unreadable variable line '{line}'")
        names.append(fields[1])
    values = []
    for index, line in enumerate(lines[values_at:values_at + count]):
        fields = line.split()
        try:
            values.append(float(fields[-1]))
        except (IndexError, ValueError):
            raise NodesetError(f"{path}: unreadable value line '{line}'") from None
        if index == 0 and len(fields) != 2:
            raise NodesetError(f"{path}: first value line '{line}' has no point index")
    if len(names) != count or len(values) != count:
        raise NodesetError(f"{path}: {count} variables named, {len(names)} names and "
                           f"{len(values)} values read")
    return dict(zip(names, values))


def condition(path, values):
    """The key of one raw file: Vdd1, temperature, Vdd2, code and knee, and for the servo
    bench the laser's knee and series resistance and both trims."""
    match = RAW_NAME.match(Path(path).name)
    if not match:
        raise NodesetError(f"{path}: name is not op-tTEMP-SUPPLY-kKNEE-cCODE[-lKNEE-rRS-ktK-stS].raw")
    for net in ("v(vdd1)", "v(vdd2)"):
        if net not in values:
            raise NodesetError(f"{path}: no {net}")
    servo = None
    if match["kt"] is not None:
        trimmed = int(match["kt"]) != 0 or int(match["st"]) != 0
        servo = (float(match["lknee"]), float(match["rs"]), trimmed)
    return (round(values["v(vdd1)"], 6), float(match["temp"]), round(values["v(vdd2)"], 6),
            int(match["code"]), float(match["knee"]), servo)


def entry(key, values):
    vdd, temp, vdd2, code, knee, servo = key
    test = (f"abs(vdd - {vdd:g}) < 1e-6 && abs(ns_temp - ({temp:g})) < 1e-6 && "
            f"abs(ns_vdd2 - {vdd2:g}) < 1e-6 && code == {code} && abs(vknee - {knee:g}) < 1e-6")
    if servo is not None:
        lknee, rs, trimmed = servo
        test += f" && abs(lknee - {lknee:g}) < 1e-6 && abs(rs - {rs:g}) < 1e-6"
        test += " && abs(knee_trim) + abs(slope_trim) " + ("> 0" if trimmed else "== 0")
    tokens = [f"{name}={value:.7g}" for name, value in values.items() if KEEP.match(name)]
    if not tokens:
        raise NodesetError(f"no core nets in the operating point at {key}")
    lines = [".nodeset " + " ".join(tokens[i:i + PER_LINE]) for i in range(0, len(tokens), PER_LINE)]
    return test, lines


def make_table(paths, run_text):
    """The .if chain over every condition, each met once."""
    entries = {}
    for path in paths:
        values = read_raw(path)
        key = condition(path, values)
        if entries and (key[-1] is None) != (next(iter(entries))[-1] is None):
            raise NodesetError(f"{path}: servo and plain operating points in one file")
        if key in entries:
            raise NodesetError(f"{path}: condition {key} met twice")
        entries[key] = {name: value for name, value in values.items() if KEEP.match(name)}
    if not entries:
        raise NodesetError("no operating points given")
    out = ["* Generated by tools/nodesets.py (make nodesets); do not edit.",
           f"* From {run_text}.",
           "* Starting points for Newton's method at each condition; see tools/nodesets.py.",
           "* A bench that includes this file sets ns_temp to $temp and ns_vdd2 to its first Vdd2."]
    for number, key in enumerate(sorted(entries, key=lambda key: (key[:-1], key[-1] or ()))):
        test, lines = entry(key, entries[key])
        out.append((".if" if number == 0 else ".elseif") + f" ({test})")
        out.extend(lines)
    out.append(".endif")
    return "\n".join(out) + "\n", len(entries)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="run folders holding op-*.raw files")
    parser.add_argument("--run", required=True, help="the run that made the operating points")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        paths = []
        for folder in args.folders:
            found = sorted(Path(folder).glob("op-*.raw"))
            if not found:
                raise NodesetError(f"{folder}: no op-*.raw files")
            paths.extend(found)
        text, count = make_table(paths, args.run)
    except (OSError, NodesetError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"{args.output}: {count} conditions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
