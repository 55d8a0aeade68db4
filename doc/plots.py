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


# ---- Comparisons in both orders -------------------------------------------------

SIGNALS = (("ecg", "ECG, 32 kS/s"), ("sine", "15 kHz sine, 800 kS/s"),
           ("pulse", "10 kHz pulses, 800 kS/s"))
ORDERS  = (("", "first order"), ("_second", "second order"))


def comparisons(run, output):
    figure, panels = plt.subplots(1, len(SIGNALS), figsize=(SIZE[0] * 1.3, SIZE[1]),
                                  sharey=True)
    edges = np.arange(1.5, 21.5)
    for axes, (signal, title) in zip(panels, SIGNALS):
        for shift, (suffix, label) in zip((-0.2, 0.2), ORDERS):
            rows = measure.load_output(run / "model_signals" / "tt" / f"{signal}{suffix}.out")
            counts = np.array([row["comparisons"] for row in rows])
            share, _ = np.histogram(counts, bins=edges)
            axes.bar(edges[:-1] + 0.5 + shift, 100 * share / len(counts), width=0.4,
                     label=f"{label}, mean {counts.mean():.2f}")
        axes.set_yscale("log")
        axes.set_ylim(0.01, 100)
        axes.set_xlabel("comparisons")
        axes.set_title(title, fontsize=9)
        axes.legend(fontsize=6)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("samples (%)")
    finish(figure, output / "comparisons.png")


# ---- Transistors against the model ----------------------------------------------
# Inputs beyond full scale have no bin of their own and are left out.

LSB        = 3.0 / 1024
FULL_SCALE = 1.5


def bin_place(volts):
    """Where an input lies in its code's bin, 0 at the lower threshold."""
    position = np.asarray(volts) / LSB + 511.5
    return position - np.floor(position)


def agreement(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for bench, marker, label in (("adc_slow", "o", "32 kS/s"), ("adc_fast", "x", "800 kS/s")):
        path = run / bench / "tt" / "agreement.csv"
        with open(path, newline="") as handle:
            table = [row for row in csv.DictReader(handle) if row["model_code"] != ""]
        if not table:
            raise SystemExit(f"plots: {path} holds no compared frame")
        volts = np.array([float(row["vin"]) for row in table])
        difference = np.array([int(row["model_code"]) - int(row["transistor_code"])
                               for row in table])
        inside = np.abs(volts) < FULL_SCALE
        axes.plot(bin_place(volts[inside]), difference[inside], marker, markersize=5,
                  fillstyle="none", label=f"{label}, {inside.sum()} frames")
    axes.set_xlim(0, 1)
    axes.set_xlabel("input's place in its bin (0 and 1 are thresholds)")
    axes.set_ylabel("model less transistors (LSB)")
    axes.set_yticks([-2, -1, 0, 1, 2])
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title("Typical: zero crossing, steps and burst, inputs within full scale",
                   fontsize=9)
    finish(figure, output / "agreement.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "cietrak" / "spec"
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "doc"
    spectrum(run, output)
    comparisons(run, output)
    agreement(run, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
