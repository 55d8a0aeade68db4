#!/usr/bin/env python3
# --------------------------------------------------------------------------
# dac_linearity.py    DAC weight errors, DNL and INL from capacitances
# --------------------------------------------------------------------------
"""Judge the bit-line capacitances written by benches/cap_dac_match.sp.

Usage: python3 benches/dac_linearity.py [DATA]

DATA defaults to $SIGNOFF_DIR/cap_dac_match.txt. Figures are printed as
"name = value"; a missing or garbled file ends with a non-zero exit and
prints no figure.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = 10
SIDES = ("p", "n")
LINES = [f"b{bit}" for bit in reversed(range(BITS))] + ["bd"]
UNITS = {**{f"b{bit}": 2 ** bit for bit in range(BITS)}, "bd": 1}
TERMINALS = LINES + ["att", "load"]
ARRAY_UNITS = sum(UNITS.values())


class MeasureError(Exception):
    """The capacitances cannot be judged."""


# ---- Input ------------------------------------------------------------------


def load_capacitances(path):
    """Capacitances in fF by side and terminal, from "pb9 = value" lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    expected = {side + terminal: (side, terminal) for side in SIDES for terminal in TERMINALS}
    values = {side: {} for side in SIDES}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or name not in expected:
            raise MeasureError(f"{path}:{number}: unexpected line {text!r}")
        try:
            capacitance = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(capacitance) or capacitance <= 0:
            raise MeasureError(f"{path}:{number}: {name} = {value} is not a capacitance")
        side, terminal = expected[name]
        if terminal in values[side]:
            raise MeasureError(f"{path}:{number}: {name} given twice")
        values[side][terminal] = capacitance
    missing = [side + terminal for side in SIDES for terminal in TERMINALS
               if terminal not in values[side]]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return values


# ---- Figures ------------------------------------------------------------------


def array_total(side):
    return sum(side[line] for line in LINES)


def weight_errors(side):
    """Each line's error in % against its share of the whole array."""
    unit = array_total(side) / ARRAY_UNITS
    return {line: (side[line] / (unit * UNITS[line]) - 1) * 100 for line in LINES}


def differential_weights(values):
    """Bit weights of the differential DAC, MSB first.

    The P array takes code D and the N array its complement, so each bit
    moves the difference by the sum of its two normalised weights.
    """
    totals = {name: array_total(side) for name, side in values.items()}
    return np.array([sum(values[name][f"b{bit}"] / totals[name] for name in SIDES)
                     for bit in reversed(range(BITS))])


def linearity(weights):
    """Worst |DNL| and |INL| in LSB against the endpoint line."""
    codes = np.arange(2 ** BITS)
    bits = (codes[:, None] >> np.arange(BITS - 1, -1, -1)) & 1
    levels = bits @ np.asarray(weights, dtype=float)
    lsb = (levels[-1] - levels[0]) / (codes[-1] - codes[0])
    if not lsb > 0:
        raise MeasureError("the transfer does not rise from code 0 to full scale")
    inl = (levels - levels[0]) / lsb - codes
    dnl = np.diff(levels) / lsb - 1
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def figures(values):
    result = {}
    for name in SIDES:
        for line, error in weight_errors(values[name]).items():
            result[f"{name}_{line}_error_pct"] = error
    result["weight_error_pct"] = max(abs(value) for value in result.values())

    dnl, inl = linearity(differential_weights(values))
    result["dnl_lsb"] = dnl
    result["inl_lsb"] = inl

    totals = {}
    for name in SIDES:
        side = values[name]
        array = array_total(side)
        totals[name] = (array + side["att"]) / 1000
        result[f"{name}_alpha"] = array / (array + side["att"] + side["load"])
        result[f"{name}_total_pf"] = totals[name]
    result["total_pf"] = max(totals.values())
    return result


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = Path(argv[1]) if len(argv) > 1 else folder / "cap_dac_match.txt"
    try:
        values = figures(load_capacitances(data))
    except MeasureError as error:
        print(f"dac_linearity: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
