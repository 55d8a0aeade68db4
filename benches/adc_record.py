#!/usr/bin/env python3
# --------------------------------------------------------------------------
# adc_record.py    Whole-ADC record on transistors and on the model
# --------------------------------------------------------------------------
"""Run a whole-ADC record, judge it, and compare the model's codes.

Usage: python3 benches/adc_record.py BENCH LABEL

Runs inside a signoff command bench. The deck benches/BENCH.sp runs at the
run's corner, and benches/adc_measure.py judges it. The model is then
characterised at the same corner and seed, converts the inputs that the
transistors sampled, and code_diff_lsb is printed: the largest code
difference over the frames labelled LABEL in build/stimulus/BENCH.json
(crossing for the zero-crossing records, ecg for the ECG excerpt). A label
that no frame carries stops the bench before the deck runs. The figure is
printed at every corner, so that a run at a crossing or under mismatch,
where the agreement rows are judged too, has its figure.
"""

import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "signals"))

import adc_measure as measure  # noqa: E402
import model_measure  # noqa: E402
import spice_deck  # noqa: E402
from record import RecordError, write_record  # noqa: E402
from run_model import ModelError, characterise, run_model  # noqa: E402

DECK_MINUTES = 40
STIMULUS = ROOT / "build" / "stimulus"
COMPARED_LABEL = "crossing"


class AgreementError(Exception):
    """Transistor and model records cannot be compared."""


# ---- Model against transistors ------------------------------------------------


def code_difference(record, model_codes, label=COMPARED_LABEL):
    """Largest |transistor code - model code| over the frames with LABEL."""
    compared = [entry for entry in record if entry["label"] == label]
    if not compared:
        raise AgreementError(f"no frame labelled {label}")
    worst = 0
    for entry in compared:
        if entry["frame"] not in model_codes:
            raise AgreementError(f"the model did not convert frame {entry['frame']}")
        worst = max(worst, abs(entry["code"] - model_codes[entry["frame"]]))
    return worst


def compare_with_model(folder, record, description, label):
    model_folder = folder / "model"
    params = characterise(model_folder)
    record_path = model_folder / "input.txt"
    output = model_folder / "output.txt"
    write_record(record_path, [entry["vin"] for entry in record], description["mode"],
                 "benches/adc_record.py", ["Inputs that the transistors sampled"])
    run_model(params, record_path, output, seed=1)
    model_codes = {row["frame"]: row["code"] for row in model_measure.load_output(output)}
    with open(folder / "agreement.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frame", "label", "vin", "transistor_code", "model_code"])
        for entry in record:
            writer.writerow([entry["frame"], entry["label"], entry["vin"], entry["code"],
                             model_codes.get(entry["frame"], "")])
    return code_difference(record, model_codes, label)


# ---- Run ----------------------------------------------------------------------


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    bench, label = argv[1], argv[2]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        description = measure.load_description(STIMULUS / f"{bench}.json")
        if label not in description["frames"]:
            raise AgreementError(f"no frame labelled {label} in {STIMULUS / bench}.json")
        deck = spice_deck.write_deck(ROOT / "benches" / f"{bench}.sp", folder)
        spice_deck.run(deck, folder, DECK_MINUTES, outputs=["adc.dat"])
        values, record = measure.figures(measure.load_table(folder / "adc.dat"), description,
                                         measure.supplies_from_environment())
        measure.write_samples(folder / "samples.csv", record)
        values["code_diff_lsb"] = compare_with_model(folder, record, description, label)
    except (spice_deck.SimulationError, measure.MeasureError, model_measure.MeasureError,
            AgreementError, ModelError, RecordError) as error:
        print(f"adc_record: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
