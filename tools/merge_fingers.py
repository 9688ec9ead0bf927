#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted MOS netlist into one device each."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SUMMED = ("w", "as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line, where):
    fields = line.split()
    if len(fields) < 6:
        raise NetlistError(f"{where}: a MOS line needs four nodes and a model")
    name, drain, gate, source, body, model = fields[:6]
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"{where}: {field!r} is not a parameter")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{where}: no {key}")
    return name, [drain, gate, source, body], model, params


def merge(text, models, ground):
    """Return the netlist with parallel fingers merged and all-ground dummies dropped."""
    out = []
    groups = {}
    order = []
    inside = False
    devices = 0
    for number_, line in enumerate(text.splitlines(), start=1):
        where = f"line {number_}"
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            inside = True
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(f"{where}: .ends without .subckt")
            for key in order:
                out.append(write_device(groups[key]))
            groups.clear()
            order.clear()
            inside = False
            out.append(line)
            continue
        if stripped.startswith("+"):
            raise NetlistError(f"{where}: continuation lines are not read")
        fields = stripped.split()
        if inside and len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in models:
            name, nodes, model, params = parse_device(stripped, where)
            devices += 1
            drain, gate, source, body = nodes
            if {drain, gate, source, body} == {ground}:
                continue
            # fingers alternate drain and source, so a finger is stored with its nodes sorted
            if source < drain:
                drain, source = source, drain
                params = swap_sides(params)
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED))
            key = (drain, gate, source, body, model, number(params["l"], where), rest)
            if key not in groups:
                groups[key] = {"name": name, "nodes": (drain, gate, source, body), "model": model,
                               "rest": dict(rest), "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
                order.append(key)
            group = groups[key]
            group["fingers"] += int(number(params.get("ng", "1"), where))
            for side in SUMMED:
                if side in params:
                    group["sums"][side] += number(params[side], where)
            continue
        out.append(line)
    if inside:
        raise NetlistError("no .ends after the last .subckt")
    if devices == 0:
        raise NetlistError("no MOS device of the given models")
    return "\n".join(out) + "\n"


def swap_sides(params):
    swapped = dict(params)
    for left, right in (("as", "ad"), ("ps", "pd")):
        if left in params or right in params:
            swapped[left], swapped[right] = params.get(right), params.get(left)
            if swapped[left] is None:
                del swapped[left]
            if swapped[right] is None:
                del swapped[right]
    return swapped


def write_device(group):
    sums = group["sums"]
    words = [group["name"], *group["nodes"], group["model"]]
    for side in ("ad", "pd", "as", "ps"):
        if sums[side]:
            words.append(f"{side}={sums[side]:.6g}")
    words.append(f"w={sums['w']:.6g}")
    words.append(f"ng={group['fingers']}")
    for key, value in group["rest"].items():
        if key != "ng":
            words.append(f"{key}={value}")
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--model", action="append", default=["sg13_hv_nmos", "sg13_hv_pmos"])
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged = merge(text, set(args.model), args.ground)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    header = f"* {Path(args.netlist).name} with parallel fingers merged, by tools/merge_fingers.py\n"
    Path(args.output).write_text(header + merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
