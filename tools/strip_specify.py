#!/usr/bin/env python3
"""Copy Verilog cell models without their specify blocks, for a zero-delay Icarus build."""

import argparse
import pathlib
import re
import sys

BLOCK = re.compile(r"^[ \t]*specify\b(.*?)^[ \t]*endspecify\b[^\n]*\n?", re.S | re.M)
CHECK = re.compile(r"\$(setuphold|recrem|setup|hold|recovery|removal|skew|timeskew|fullskew|period|width|nochange)\s*\(", re.S)
EDGE = re.compile(r"^(posedge|negedge|edge\s*\[[^\]]*\])\s+")


class StripError(Exception):
    pass


def split_arguments(text, start):
    """Top-level arguments of the call whose opening parenthesis is at start."""
    depth = 0
    arguments = []
    current = []
    for position in range(start, len(text)):
        char = text[position]
        if char == "(":
            depth += 1
            if depth == 1:
                continue
        elif char == ")":
            depth -= 1
            if depth == 0:
                arguments.append("".join(current).strip())
                return arguments, position + 1
        elif char == "," and depth == 1:
            arguments.append("".join(current).strip())
            current = []
            continue
        current.append(char)
    raise StripError("unterminated timing check")


def event_signal(event):
    """The signal of a timing-check event, without its edge or condition."""
    signal = EDGE.sub("", event.split("&&&")[0].strip()).strip()
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\s*\[[^\]]+\])?", signal):
        raise StripError(f"cannot read the event '{event}'")
    return signal


def delayed_nets(block):
    """Delayed reference and data nets that the block's $setuphold and $recrem drive."""
    nets = {}
    for match in CHECK.finditer(block):
        arguments, _ = split_arguments(block, match.end() - 1)
        if match.group(1) not in ("setuphold", "recrem") or len(arguments) < 8:
            continue
        sources = (event_signal(arguments[0]), event_signal(arguments[1]))
        for source, net in zip(sources, arguments[7:9]):
            if not net:
                continue
            if nets.setdefault(net, source) != source:
                raise StripError(f"{net} is delayed from both {nets[net]} and {source}")
    return nets


def strip(text):
    """The text with every specify block replaced by the zero-delay links it made."""
    def replace(match):
        body = match.group(1)
        if re.search(r"^[ \t]*specify\b", body, re.M):
            raise StripError("nested specify block")
        links = delayed_nets(body)
        return "".join(f"\tassign {net} = {source};\n" for net, source in links.items())

    stripped, count = BLOCK.subn(replace, text)
    if re.search(r"^[ \t]*(end)?specify\b", stripped, re.M):
        raise StripError("specify without a matching endspecify")
    return stripped, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("-o", "--output", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    try:
        stripped, count = strip(args.source.read_text())
    except StripError as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"{args.source}: no specify block found", file=sys.stderr)
        return 1

    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(stripped)
    print(f"{args.output}: {count} specify blocks removed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
