#!/usr/bin/env python3
# --------------------------------------------------------------------------
# plots.py    Datasheet plots from a sign-off run
# --------------------------------------------------------------------------
"""Draw the datasheet's curves from the run folders of `signoff run`.

Usage: python3 doc/plots.py [RUN] [OUTPUT]

RUN defaults to build/signoff/cietrak/spec and OUTPUT to doc/. Each plot
reads the typical-corner run of its bench; a missing run stops the script.
"""

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "signals"):
    sys.path.insert(0, str(ROOT / folder))

import model_measure as measure  # noqa: E402
from record import read_record  # noqa: E402

SIZE = (6.0, 3.2)
DPI  = 110


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---- Spectrum -------------------------------------------------------------------


def spectrum(run, output):
    rows = measure.load_output(run / "model_sine" / "tt" / "output.txt")
    record = read_record(ROOT / "tests" / "cases" / "model_sine.txt")
    count = int(record.header["sine_samples"])
    codes = np.array([row["code"] for row in rows[:count]], dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = power[1:].min()
    relative = 10 * np.log10(power / power.max())
    frequency = np.arange(len(power)) * 32e3 / count
    sndr = measure.sndr_db(codes, int(record.header["cycles"]))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency / 1e3, relative, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_xlim(0, 16)
    axes.set_ylim(-120, 5)
    axes.set_title(f"Model, typical: 992 Hz at -1 dBFS, 32 kS/s, {count} samples, "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    finish(figure, output / "model_spectrum.png")


# ---- Comparisons over the ECG ---------------------------------------------------


def ecg_comparisons(run, output):
    rows = measure.load_output(run / "model_signals" / "tt" / "ecg.out")
    record = read_record(ROOT / "tests" / "cases" / "ecg_60bpm.txt")
    time = np.arange(len(rows)) / record.rate
    counts = np.array([row["comparisons"] for row in rows])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.3), sharex=True)
    upper.plot(time, record.volts[:len(rows)], linewidth=0.6)
    upper.set_ylabel("input (V)")
    upper.grid(alpha=0.3)
    lower.plot(time, counts, linewidth=0.4, drawstyle="steps-post")
    lower.set_ylabel("comparisons")
    lower.set_xlabel("time (s)")
    lower.grid(alpha=0.3)
    upper.set_title(f"Model, typical: synthetic ECG at 60 bpm, mean {counts.mean():.2f} "
                    "comparisons a sample", fontsize=9)
    finish(figure, output / "ecg_comparisons.png")


# ---- Transistors against the model ----------------------------------------------


def agreement(run, output):
    path = run / "adc_slow" / "tt" / "agreement.csv"
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table:
        raise SystemExit(f"plots: {path} is empty")
    frames = [int(row["frame"]) for row in table]
    transistor = [int(row["transistor_code"]) for row in table]
    model = [int(row["model_code"]) for row in table]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frames, transistor, "o", markersize=5, fillstyle="none", label="transistors")
    axes.plot(frames, model, "x", markersize=5, label="model")
    axes.set_xlabel("frame")
    axes.set_ylabel("code")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title("Typical, 32 kS/s: zero crossing, full-scale steps and burst", fontsize=9)
    finish(figure, output / "agreement_slow.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "cietrak" / "spec"
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    spectrum(run, output)
    ecg_comparisons(run, output)
    agreement(run, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
