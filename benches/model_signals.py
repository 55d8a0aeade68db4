#!/usr/bin/env python3
# --------------------------------------------------------------------------
# model_signals.py    Model comparisons on the ECG, sine and pulses
# --------------------------------------------------------------------------
"""Characterise the core, then run the model on the three test signals.

Usage: python3 benches/model_signals.py     inside a signoff command bench

Prints the mean and largest comparisons a sample and the miss rate of each
signal in first order, under the prefixes ecg, sine and pulse, and the same
in second order under ecg_second, sine_second and pulse_second.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "model", "signals"):
    sys.path.insert(0, str(ROOT / folder))

import model_measure as measure  # noqa: E402
from record import RecordError, read_record  # noqa: E402
from run_model import ModelError, characterise, compile_model, simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
SIGNALS = {
    "ecg":   CASES / "ecg_60bpm.txt",
    "sine":  CASES / "sine_15khz.txt",
    "pulse": CASES / "pulse_10khz.txt",
}
ORDERS = {1: "", 2: "_second"}


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = int(os.environ.get("SIGNOFF_SEED") or 0) + 1
    values = {}
    try:
        params = characterise(folder)
        image = compile_model(folder)
        for order, suffix in ORDERS.items():
            for name, path in SIGNALS.items():
                output = folder / f"{name}{suffix}.out"
                simulate(image, params, path, output, seed, order=order)
                figures = measure.figures(measure.load_output(output), read_record(path))
                for figure in ("mean_comparisons", "max_comparisons", "miss_rate", "sndr_db"):
                    if figure in figures:
                        values[f"{name}{suffix}_{figure}"] = figures[figure]
    except (ModelError, measure.MeasureError, RecordError) as error:
        print(f"model_signals: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
