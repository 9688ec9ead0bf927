"""Command line of the table tools that take LABEL=FILE arguments."""

import argparse
import sys
from pathlib import Path


def pairs(items, what="LABEL=FILE"):
    """LABEL=FILE arguments as (label, file); anything else is a ValueError."""
    result = []
    for item in items:
        label, sep, path = item.partition("=")
        if not sep or not label or not path:
            raise ValueError(f"'{item}' is not {what}")
        result.append((label, path))
    return result


def table_main(argv, description, what, make_table, error_type, name):
    """Parse LABEL=FILE arguments, --run and -o, write the table and print it; 1 on an error."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("inputs", nargs="+", help=what)
    parser.add_argument("--run", required=True, help="the run that made the inputs")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        table = make_table(pairs(args.inputs, what), args.run)
    except (ValueError, error_type) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(table)
    print(table, end="")
    return 0
