#!/usr/bin/env python3
# --------------------------------------------------------------------------
# adc_measure.py    Code error, comparisons and power of a record
# --------------------------------------------------------------------------
"""Judge a whole-ADC transient written by benches/adc_harness.spice.

Usage: python3 benches/adc_measure.py BENCH [DATA] [DESCRIPTION]

DATA defaults to $SIGNOFF_DIR/adc.dat and DESCRIPTION to
build/stimulus/BENCH.json. Figures are printed as "name = value"; any
missing, garbled or inconsistent input ends with a non-zero exit.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

integrate = getattr(np, "trapezoid", None) or np.trapz

LOGIC_THRESHOLD = 0.5           # observation nodes swing 0 V to 1 V
GUARD_BEFORE = 60e-9            # no step edge this close before a sample
HANDOVER_LIMIT = 20e-9          # the hand-over step must follow within this
CODE_BITS = [f"v(o_d{bit})" for bit in range(9, -1, -1)]
COLUMNS = ["time", "vin", "v(o_track)", "v(o_valid)", *CODE_BITS, "v(xcore.vcm_on)",
           "v(xcore.topp)", "v(xcore.topn)", "i(vdd_src)", "i(vref_src)", "i(vcm_src)"]
SUPPLY_FIGURES = {"i(vdd_src)": "power_vdd_uw", "i(vref_src)": "power_vref_uw",
                  "i(vcm_src)": "power_vcm_uw"}


class MeasureError(Exception):
    """The record cannot be judged."""


# ---- Input ------------------------------------------------------------------


def load_table(path):
    """Columns of an ngspice wrdata file with one time scale and names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable row ({error})") from error
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if values.shape[0] < 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path}: {values.shape[0]} rows of {values.shape[1]} columns "
                           f"for {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name: values[:, index] for index, name in enumerate(names)}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def load_description(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no description {path}")
    try:
        description = json.loads(path.read_text())
        for key in ("period", "frame_clocks", "first_sample", "wake", "frames", "steps",
                    "windows", "lsb"):
            description[key]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    return description


# ---- Waveform helpers ---------------------------------------------------------


def crossings(time, signal, rising, threshold=LOGIC_THRESHOLD):
    """Times at which signal crosses the threshold in one direction."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def ideal_code(voltage, lsb):
    """Code whose thresholds (D - 511.5) LSB bracket the input."""
    return min(max(math.floor(voltage / lsb + 511.5), 0), 1023)


def bin_edges(code):
    """Lower and upper edge of a code's bin, in LSB from mid-scale.

    Code D spans (D - 511.5) to (D - 510.5) LSB. The bins of codes 0 and
    1023 reach out to the rails and beyond.
    """
    if not 0 <= code <= 1023:
        raise MeasureError(f"code {code} outside 0 to 1023")
    lower = code - 511.5 if code > 0 else -math.inf
    upper = code - 510.5 if code < 1023 else math.inf
    return lower, upper


def bin_error(voltage, code, lsb):
    """How far the input lies outside the bin of code, in LSB; 0 inside."""
    lower, upper = bin_edges(code)
    position = voltage / lsb
    return max(lower - position, position - upper, 0.0)


def offset_fit(record, lsb):
    """Input-referred offset, and the worst bin error once it is removed, in LSB.

    The converter is taken to convert vin - offset, so codes that read low
    give a positive offset. The offset is the one that leaves the least
    worst bin error: each sample bounds it to an interval one LSB wide, and
    the middle of the gap or overlap of those intervals is the answer.
    """
    low, high = -math.inf, math.inf
    for entry in record:
        position = entry["vin"] / lsb
        lower, upper = bin_edges(entry["code"])
        low = max(low, position - upper)
        high = min(high, position - lower)
    if math.isinf(low) or math.isinf(high):
        raise MeasureError("no code inside the range bounds the offset from both sides")
    return (low + high) / 2, max((low - high) / 2, 0.0)


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal between two instants."""
    if not stop > start:
        raise MeasureError(f"empty window {start:.4e} to {stop:.4e}")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(integrate(values, points) / (stop - start))


# ---- Record -------------------------------------------------------------------


def after_wake(falls, first_sample, wake, period):
    """TRACK falls from the first sample on, once the wake's is checked.

    After a release TRACK falls for the wake, which samples nothing. Its
    fall must be the one fall before the first sample, where the stimulus
    puts it.
    """
    early = falls < first_sample - period / 4
    if early.sum() != 1 or abs(falls[early][0] - wake[0]) > period / 4:
        found = ", ".join(f"{fall:.4e}" for fall in falls[early]) or "none"
        raise MeasureError(f"TRACK falls before the first sample at {found} s, "
                           f"expected the wake's alone at {wake[0]:.4e} s")
    return falls[~early]


def samples(table, description, vdd):
    """One entry per frame: instant, comparisons, code and ideal code.

    The sample instant is the controller's TRACK edge, and the input is
    read there at the pins. The vcm switches open a fraction of a nanosecond
    later (the aperture), and their opening kicks the pins by a few mV, so
    the input is not read at the opening itself.
    """
    time = table["time"]
    period = description["period"]
    count = len(description["frames"])
    falls = crossings(time, table["v(o_track)"], rising=False)
    rises = crossings(time, table["v(o_track)"], rising=True)
    strobes = crossings(time, table["v(o_valid)"], rising=True)
    openings = crossings(time, table["v(xcore.vcm_on)"], rising=False, threshold=vdd / 2)

    falls = after_wake(falls, description["first_sample"], description["wake"], period)
    if len(falls) < count:
        raise MeasureError(f"{len(falls)} sample instants for {count} frames")
    falls = falls[:count]
    if abs(falls[0] - description["first_sample"]) > period / 4:
        raise MeasureError(f"first sample at {falls[0]:.4e} s, "
                           f"stimulus expects {description['first_sample']:.4e} s")

    result = []
    for index, instant in enumerate(falls):
        following = falls[index + 1] if index + 1 < count else math.inf
        ends = rises[(rises > instant) & (rises < following)]
        valid = strobes[(strobes > instant) & (strobes < following)]
        if len(ends) != 1 or len(valid) != 1:
            raise MeasureError(f"frame {index}: {len(ends)} conversion ends and "
                               f"{len(valid)} strobes")
        opened = openings[(openings >= instant) & (openings < ends[0])]
        if len(opened) != 1:
            raise MeasureError(f"frame {index}: the vcm switches opened {len(opened)} times")
        read = valid[0] + period / 2
        code = 0
        for name in CODE_BITS:
            code = 2 * code + int(value_at(time, table[name], read) > LOGIC_THRESHOLD)
        voltage = value_at(time, table["vin"], instant)
        result.append({
            "frame": index,
            "label": description["frames"][index],
            "instant": float(instant),
            "aperture": float(opened[0] - instant),
            "end": float(ends[0]),
            "comparisons": int(round((ends[0] - instant) / period)),
            "vin": voltage,
            "code": code,
            "ideal": ideal_code(voltage, description["lsb"]),
            "bin_error": bin_error(voltage, code, description["lsb"]),
        })
    return result


def check_steps(record, description):
    """Input steps keep clear of the sample instants, but for the hand-over one."""
    instants = np.array([entry["instant"] for entry in record])
    for step in description["steps"]:
        lead = instants - step["time"]
        if step["after_sample"]:
            if not np.any((lead < 0) & (lead >= -HANDOVER_LIMIT)):
                raise MeasureError(f"hand-over step at {step['time']:.4e} s follows no sample")
        elif np.any((lead >= 0) & (lead < GUARD_BEFORE)):
            raise MeasureError(f"step at {step['time']:.4e} s is within "
                               f"{GUARD_BEFORE * 1e9:.0f} ns before a sample")


def supply_powers(table, start, stop, supplies):
    """Mean power drawn from each of VDD, VREF and VCM, in W, by current column."""
    return {column: -volts * mean_over(table["time"], table[column], start, stop)
            for column, volts in supplies.items()}


def window_frames(record, description, name):
    """First and last frame of a window [first, last).

    The window ends at the sample instant of frame last, so that frame must
    be in the record.
    """
    try:
        first, last = (int(frame) for frame in description["windows"][name])
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} window {description['windows'][name]!r} is not "
                           f"[first, last)") from error
    if not 0 <= first < last:
        raise MeasureError(f"{name} window [{first}, {last}) holds no frame")
    if last >= len(record):
        raise MeasureError(f"{name} window [{first}, {last}) needs frame {last} to end on, "
                           f"and the record holds {len(record)} frames")
    return first, last


def supply_current(table, start, stop):
    """Mean current drawn from VDD, VREF and VCM, each as a magnitude, in A."""
    total = 0.0
    for column in ("i(vdd_src)", "i(vref_src)", "i(vcm_src)"):
        total += abs(mean_over(table["time"], table[column], start, stop))
    return total


def volts_from_environment(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError as error:
        raise MeasureError(f"{name} is not a number: {text!r}") from error


def supplies_from_environment():
    volts = {}
    for column, name in (("i(vdd_src)", "SIGNOFF_VDD"), ("i(vref_src)", "SIGNOFF_VREF"),
                         ("i(vcm_src)", "SIGNOFF_VCM")):
        volts[column] = volts_from_environment(name)
    return volts


def figures(table, description, supplies):
    """Every figure of the record, by name."""
    record = samples(table, description, supplies["i(vdd_src)"])
    check_steps(record, description)
    errors = [abs(entry["code"] - entry["ideal"]) for entry in record]
    counts = [entry["comparisons"] for entry in record]
    # Top plates from the first sample on; before it they sit at whatever
    # the operating point left on their floating nodes.
    searching = table["time"] >= record[0]["instant"]
    tops = np.concatenate((table["v(xcore.topp)"][searching],
                           table["v(xcore.topn)"][searching]))
    result = {
        "samples": len(record),
        "code_error_lsb": max(errors),
        "bin_error_lsb": max(entry["bin_error"] for entry in record),
        "max_comparisons": max(counts),
        "mean_comparisons": sum(counts) / len(counts),
        "top_min_v": float(tops.min()),
        "top_max_v": float(tops.max()),
        "aperture_ns": max(entry["aperture"] for entry in record) * 1e9,
    }
    offset, trimmed = offset_fit(record, description["lsb"])
    result["offset_lsb"] = offset
    result["bin_error_trimmed_lsb"] = trimmed

    if "power" in description["windows"]:
        first, last = window_frames(record, description, "power")
        start, stop = record[first]["instant"], record[last]["instant"]
        powers = supply_powers(table, start, stop, supplies)
        result["power_uw"] = sum(powers.values()) * 1e6
        for column, name in SUPPLY_FIGURES.items():
            result[name] = powers[column] * 1e6
        result["window_comparisons"] = sum(counts[first:last]) / (last - first)

    if "idle" in description["windows"]:
        first, last = window_frames(record, description, "idle")
        period = description["period"]
        start = record[first]["end"] + 2 * period
        stop = record[last]["instant"] - 2 * period
        result["current_ua"] = supply_current(table, start, stop) * 1e6

    return result, record


SAMPLE_KEYS = ["frame", "label", "instant", "aperture", "comparisons", "vin", "code", "ideal",
               "bin_error"]


def write_samples(path, record, keys=SAMPLE_KEYS):
    with open(path, "w") as handle:
        handle.write(",".join(keys) + "\n")
        for entry in record:
            handle.write(",".join(str(entry[key]) for key in keys) + "\n")


def bench_inputs(argv):
    """BENCH, then DATA and DESCRIPTION, by default from the run folder and the stimulus."""
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = Path(argv[2]) if len(argv) > 2 else folder / "adc.dat"
    description = Path(argv[3]) if len(argv) > 3 else Path("build/stimulus") / f"{bench}.json"
    return bench, data, description


def main(argv):
    if len(argv) < 2:
        print("usage: adc_measure.py BENCH [DATA] [DESCRIPTION]", file=sys.stderr)
        return 2
    bench, data, description = bench_inputs(argv)
    try:
        values, record = figures(load_table(data), load_description(description),
                                 supplies_from_environment())
    except MeasureError as error:
        print(f"adc_measure: {bench}: {error}", file=sys.stderr)
        return 1
    write_samples(data.with_name("samples.csv"), record)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
