#!/usr/bin/env python3
# --------------------------------------------------------------------------
# reset_measure.py    First codes and top plates around a reset
# --------------------------------------------------------------------------
"""Judge the reset deck from the table written by benches/adc_harness.spice.

Usage: python3 benches/reset_measure.py BENCH [DATA] [DESCRIPTION]

DATA defaults to $SIGNOFF_DIR/adc.dat and DESCRIPTION to
build/stimulus/BENCH.json. Figures are printed as "name = value"; any
missing, garbled or inconsistent input ends with a non-zero exit.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import adc_measure as measure  # noqa: E402
from adc_measure import LOGIC_THRESHOLD, MeasureError, crossings, value_at  # noqa: E402

RESET_COLUMN = "v(rst)"
TRACK_LIMIT = 1                 # clocks from the RST_N fall to TRACK high
RESET_KEYS = ("fall", "rise", "frame", "sample", "wake")
SAMPLE_KEYS = ["frame", "label", "instant", "comparisons", "vin", "code", "ideal", "bin_error"]


# ---- Input ------------------------------------------------------------------


def load_description(path):
    description = measure.load_description(path)
    reset = description.get("reset")
    if not isinstance(reset, dict) or any(key not in reset for key in RESET_KEYS):
        raise MeasureError(f"{path}: no RST_N pulse with {', '.join(RESET_KEYS)}")
    frame = reset["frame"]
    if not isinstance(frame, int) or not 0 < frame <= len(description["frames"]):
        raise MeasureError(f"{path}: reset frame {frame!r} is not a frame of the record")
    if not reset["fall"] < reset["rise"] < reset["sample"]:
        raise MeasureError(f"{path}: RST_N fall, rise and first sample out of order")
    return description


# ---- Reset pulse ----------------------------------------------------------------


def reset_edges(table, description, vdd):
    """Fall and release of the one RST_N pulse after the power-on release."""
    if RESET_COLUMN not in table:
        raise MeasureError(f"no RST_N column {RESET_COLUMN} in the table")
    time = table["time"]
    signal = table[RESET_COLUMN]
    falls = crossings(time, signal, rising=False, threshold=vdd / 2)
    if len(falls) == 0:
        raise MeasureError("RST_N never falls: the table holds no reset pulse")
    if len(falls) > 1:
        raise MeasureError(f"RST_N falls {len(falls)} times, and the judge reads one pulse")
    fall = float(falls[0])
    rises = crossings(time, signal, rising=True, threshold=vdd / 2)
    rises = rises[rises > fall]
    if len(rises) == 0:
        raise MeasureError(f"RST_N falls at {fall:.4e} s and is never released")
    rise = float(rises[0])

    period = description["period"]
    for name, found in (("fall", fall), ("rise", rise)):
        expected = description["reset"][name]
        if abs(found - expected) > period / 4:
            raise MeasureError(f"RST_N {name} at {found:.4e} s, stimulus expects {expected:.4e} s")
    return fall, rise


def track_delay(table, fall, period):
    """Time from the RST_N fall to TRACK high, which must be within one clock."""
    time = table["time"]
    track = table["v(o_track)"]
    if value_at(time, track, fall) > LOGIC_THRESHOLD:
        raise MeasureError(f"TRACK is already high when RST_N falls at {fall:.4e} s, "
                           "so the pulse interrupts no search")
    rises = crossings(time, track, rising=True)
    rises = rises[rises > fall]
    if len(rises) == 0 or rises[0] - fall > TRACK_LIMIT * period:
        raise MeasureError(f"TRACK is not high within {TRACK_LIMIT} clock of the RST_N fall "
                           f"at {fall:.4e} s")
    return float(rises[0] - fall)


# ---- Samples after the release ----------------------------------------------------


def read_code(table, instant):
    code = 0
    for name in measure.CODE_BITS:
        code = 2 * code + int(value_at(table["time"], table[name], instant) > LOGIC_THRESHOLD)
    return code


def samples_after(table, description, rise):
    """One entry per frame after the release, read at its VALID strobe."""
    time = table["time"]
    period = description["period"]
    reset = description["reset"]
    count = len(description["frames"]) - reset["frame"]
    if count < 1:
        raise MeasureError("the record holds no frame after the RST_N release")
    falls = crossings(time, table["v(o_track)"], rising=False)
    rises = crossings(time, table["v(o_track)"], rising=True)
    strobes = crossings(time, table["v(o_valid)"], rising=True)

    instants = measure.after_wake(falls[falls > rise], reset["sample"], reset["wake"], period)
    if len(instants) == 0:
        raise MeasureError(f"no sample after the RST_N release at {rise:.4e} s")
    if abs(instants[0] - reset["sample"]) > period / 4:
        raise MeasureError(f"first sample after the release at {instants[0]:.4e} s, "
                           f"stimulus expects {reset['sample']:.4e} s")
    if len(instants) < count:
        raise MeasureError(f"{len(instants)} sample instants after the release for {count} "
                           f"frames; the table ends at {time[-1]:.4e} s")
    instants = instants[:count]

    result = []
    for index, instant in enumerate(instants):
        frame = reset["frame"] + index
        following = instants[index + 1] if index + 1 < count else math.inf
        ends = rises[(rises > instant) & (rises < following)]
        valid = strobes[(strobes > instant) & (strobes < following)]
        if len(ends) != 1 or len(valid) != 1:
            raise MeasureError(f"frame {frame}: {len(ends)} conversion ends and "
                               f"{len(valid)} strobes")
        read = valid[0] + period / 2
        if read > time[-1]:
            raise MeasureError(f"the table ends at {time[-1]:.4e} s, before the code of "
                               f"frame {frame} is read")
        code = read_code(table, read)
        voltage = value_at(time, table["vin"], instant)
        result.append({
            "frame": frame,
            "label": description["frames"][frame],
            "instant": float(instant),
            "end": float(ends[0]),
            "comparisons": int(round((ends[0] - instant) / period)),
            "vin": voltage,
            "code": code,
            "ideal": measure.ideal_code(voltage, description["lsb"]),
            "bin_error": measure.bin_error(voltage, code, description["lsb"]),
        })
    return result


# ---- Figures ------------------------------------------------------------------------


def figures(table, description, vdd):
    time = table["time"]
    period = description["period"]
    fall, rise = reset_edges(table, description, vdd)
    delay = track_delay(table, fall, period)
    record = samples_after(table, description, rise)

    instants = crossings(time, table["v(o_track)"], rising=False)
    measure.check_steps([{"instant": instant} for instant in instants], description)

    # A strobe rises on the same edge as its conversion end, so the window
    # stops half a clock short of the first end.
    strobes = crossings(time, table["v(o_valid)"], rising=True)
    stray = strobes[(strobes > fall) & (strobes < record[0]["end"] - period / 2)]

    window = (time >= fall) & (time <= record[0]["instant"])
    tops = np.concatenate((table["v(xcore.topp)"][window], table["v(xcore.topn)"][window]))

    result = {
        "reset_samples": len(record),
        "reset_code_error_lsb": max(abs(entry["code"] - entry["ideal"]) for entry in record),
        "reset_bin_error_lsb": max(entry["bin_error"] for entry in record),
        "reset_track_delay_ns": delay * 1e9,
        "reset_valid_strobes": len(stray),
        "reset_top_min_v": float(tops.min()),
        "reset_top_max_v": float(tops.max()),
    }
    return result, record


def main(argv):
    if len(argv) < 2:
        print("usage: reset_measure.py BENCH [DATA] [DESCRIPTION]", file=sys.stderr)
        return 2
    bench, data, description = measure.bench_inputs(argv)
    try:
        values, record = figures(measure.load_table(data), load_description(description),
                                 measure.volts_from_environment("SIGNOFF_VDD"))
    except MeasureError as error:
        print(f"reset_measure: {bench}: {error}", file=sys.stderr)
        return 1
    measure.write_samples(data.with_name("reset_samples.csv"), record, SAMPLE_KEYS)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
