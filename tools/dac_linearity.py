#!/usr/bin/env python3
"""DAC linearity over codes 4 to 24 from the bit weights of fitted models (fit.json of make model-fit)."""

import json
import math
import sys
from pathlib import Path

import labelled_runs

CODES = range(4, 25)
BITS = 5


class LinearityError(Exception):
    pass


def read_weights(path):
    """Bit weights w0 to w4 (in LSB) and the LSB current of one fit."""
    path = Path(path)
    try:
        parameters = json.loads(path.read_text())["parameters"]
        lsb = float(parameters["ilsb"])
        weights = [float(parameters[f"w{bit}"]) for bit in range(BITS)]
    except FileNotFoundError:
        raise LinearityError(f"{path}: no fit") from None
    except (ValueError, KeyError, TypeError) as error:
        raise LinearityError(f"{path}: no bit weights ({error})") from None
    if not all(math.isfinite(value) and value > 0 for value in weights + [lsb]):
        raise LinearityError(f"{path}: a weight or the LSB is not a positive number")
    return lsb, weights


def linearity(weights):
    """Gain error (%), and INL and DNL in LSB against the line through codes 4 and 24."""
    level = {code: sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
             for code in CODES}
    first, last = CODES[0], CODES[-1]
    step = (level[last] - level[first]) / (last - first)
    inl = {code: (level[code] - level[first]) / step - (code - first) for code in CODES}
    dnl = {code: (level[code] - level[code - 1]) / step - 1 for code in CODES[1:]}
    gain = 100 * (level[last] / last - 1)
    return gain, inl, dnl


def make_table(fits, run_text):
    lines = [f"Run: {run_text}. From the fitted bit weights of the Verilog-A model "
             "(model), codes 4 to 24.", ""]
    lines.append("| corner | bit 0 (mA) | gain error at code 24 (%) | worst INL (LSB) | worst DNL (LSB) |")
    lines.append("|---|---|---|---|---|")
    for name, path in fits:
        lsb, weights = read_weights(path)
        gain, inl, dnl = linearity(weights)
        worst_inl = max(inl.values(), key=abs)
        worst_dnl = max(dnl.values(), key=abs)
        lines.append(f"| {name} | {1e3 * lsb * weights[0]:.4f} | {gain:+.2f} | {worst_inl:+.4f} "
                     f"| {worst_dnl:+.4f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    return labelled_runs.table_main(argv, __doc__, "CORNER=FIT_JSON", make_table, LinearityError,
                                    "dac_linearity")


if __name__ == "__main__":
    sys.exit(main())
