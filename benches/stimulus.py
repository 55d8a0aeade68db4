#!/usr/bin/env python3
# --------------------------------------------------------------------------
# stimulus.py    Input records of the whole-ADC benches
# --------------------------------------------------------------------------
"""Write build/stimulus/BENCH.inc (sources, .tran) and BENCH.json (frames).

Usage: python3 benches/stimulus.py [OUTPUT_FOLDER]
"""

import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "signals"))

from record import read_record  # noqa: E402

# ---- Converter --------------------------------------------------------------

FULL_SCALE = 1.5                # differential peak, V
INPUT_COMMON = 0.75
LSB = 2 * FULL_SCALE / 1024
RESET_EDGES = 3                 # rising edges with RST_N low
START_WAIT = 8                  # edges from reset release to the first sample
WAKE_CLOCKS = 2                 # TRACK low from the first edge after a release
EDGE = 1e-9

MODES = {
    "fast": {"period": 50e-9, "frame": 25, "speed": 1},
    "slow": {"period": 1 / 1.024e6, "frame": 32, "speed": 0},
}

SINE_DBFS = -1.0
SINE_PEAK = FULL_SCALE * 10 ** (SINE_DBFS / 20)
STEP_LEAD = 0.4                 # step edges sit this share of a frame before a sample
HANDOVER_STEP = 10e-9           # one step edge this long after a sample instant
BURST_PEAK = 0.5 * FULL_SCALE
BURST_RATIO = 0.3               # burst tone against the sample rate
VERTICES = 16                   # PWL vertices a frame; each is an ngspice breakpoint
ECG_CASE = ROOT / "tests" / "cases" / "ecg_60bpm.txt"
ECG_FIRST = 32600               # first sample of the excerpt


class Record:
    """Piecewise input, one segment a frame, with the frame timing."""

    def __init__(self, mode, order=1, reset_edges=RESET_EDGES, ramp=0.0):
        self.mode = mode
        self.order = order
        self.ramp = ramp
        timing = MODES[mode]
        self.period = timing["period"]
        self.frame_clocks = timing["frame"]
        self.speed = timing["speed"]
        self.first_edge = self.period / 2
        self.release = self.first_edge + (reset_edges + 0.5) * self.period
        if ramp and not self.release > ramp:
            raise ValueError("RST_N must be released after the supplies have risen")
        self.first_sample = self.first_edge + (reset_edges + START_WAIT) * self.period
        self.wake = self._wake(self.first_edge + (reset_edges + 1) * self.period)
        self.frame = self.frame_clocks * self.period
        self.points = []
        self.frames = []
        self.steps = []
        self.windows = {}
        self.reset = None

    def _wake(self, fall):
        """TRACK's low pulse after a release, which samples nothing."""
        return [fall, fall + WAKE_CLOCKS * self.period]

    def sample_time(self, index):
        if self.reset and index >= self.reset["frame"]:
            return self.reset["sample"] + (index - self.reset["frame"]) * self.frame
        return self.first_sample + index * self.frame

    def add_reset(self, fall, rise):
        """Pulse RST_N low from fall to rise, after the last frame's sample.

        The input holds its value up to the fall, where the next frame's
        step is placed. Frames added later restart from the release, with
        the first sample on the START_WAIT-th rising edge after it.
        """
        if self.reset:
            raise ValueError("a record holds one RST_N pulse")
        if not self.frames or not self.sample_time(len(self.frames) - 1) < fall < rise:
            raise ValueError("RST_N must fall after the last sample and rise after it falls")
        if fall >= self.sample_time(len(self.frames)):
            raise ValueError("RST_N must fall before the next frame's sample")
        for time in (fall, rise):
            phase = ((time - self.first_edge) / self.period) % 1
            if min(phase, 1 - phase) * self.period < 5 * EDGE:
                raise ValueError(f"RST_N edge at {time:.4e} s is on a clock edge")

        later = [point for point in self.points if point[0] >= fall]
        self.points = [point for point in self.points if point[0] < fall]
        (time, value) = self.points[-1]
        if later:
            value += (later[0][1] - value) * (fall - time) / (later[0][0] - time)
        self.points.append((fall, value))
        self.steps = [step for step in self.steps if step["time"] < fall]

        edge = math.ceil((rise - self.first_edge) / self.period)
        sample = self.first_edge + (edge + START_WAIT - 1) * self.period
        self.reset = {"fall": fall, "rise": rise, "frame": len(self.frames), "sample": sample,
                      "wake": self._wake(self.first_edge + edge * self.period)}

    def _resume(self, time):
        """time, but not before time zero or the RST_N fall."""
        return max(time, self.reset["fall"] if self.reset else 0.0)

    def add_function(self, label, count, function):
        """Frames following a smooth function of time, sampled densely."""
        start = len(self.frames)
        for index in range(start, start + count):
            self.frames.append(label)
        begin = self._resume(self.sample_time(start) - STEP_LEAD * self.frame)
        end = self.sample_time(start + count) - STEP_LEAD * self.frame
        steps = max(int(round(VERTICES * (end - begin) / self.frame)), 1)
        self._jump(begin, function(begin))
        for index in range(1, steps + 1):
            time = begin + (end - begin) * index / steps
            if time > self.points[-1][0]:
                self.points.append((time, function(time)))
        return start

    def add_hold(self, label, count, value, after_sample=False):
        """Frames held at one value, entered by a 1 ns step."""
        start = len(self.frames)
        for index in range(start, start + count):
            self.frames.append(label)
        if after_sample:
            edge = self.sample_time(start - 1) + HANDOVER_STEP
            while self.points and self.points[-1][0] >= edge:
                self.points.pop()
        else:
            edge = self._resume(self.sample_time(start) - STEP_LEAD * self.frame)
        self._jump(edge, value, after_sample)
        end = self.sample_time(start + count) - STEP_LEAD * self.frame
        self.points.append((end, value))
        return start

    def _jump(self, time, value, after_sample=False):
        if not self.points:
            self.points.append((0.0, value))
        elif abs(self.points[-1][1] - value) > 1e-9:
            if self.points[-1][0] < time:
                self.points.append((time, self.points[-1][1]))
            self.steps.append({"time": time, "after_sample": after_sample})
        self.points.append((time + EDGE, value))

    def stop_time(self):
        return self.sample_time(len(self.frames)) + self.period / 2

    def spice(self, title):
        lines = [f"* {title}", "* Generated by benches/stimulus.py; do not edit.", ""]
        period = self.period
        # A power-up record ramps every supply from 0 V and starts with every
        # node at 0 V; the others start from the operating point.
        for name, node, value in (("vdd_src", "vdd", "{vdd}"), ("vref_src", "vref_in", "{vref}"),
                                  ("vcm_src", "vcm_in", "{vcm}")):
            source = f"pwl(0 0 {self.ramp:.6e} {value})" if self.ramp else value
            lines.append(f"{name} {node} 0 {source}")
        lines.append(
            f"vclk_src clk_src 0 pulse(0 {{vdd}} {self.first_edge - EDGE / 2:.6e} "
            f"{EDGE:.1e} {EDGE:.1e} {period / 2 - EDGE:.6e} {period:.6e})")
        pulse = ""
        if self.reset:
            fall, rise = self.reset["fall"], self.reset["rise"]
            pulse = (f" {fall:.6e} {{vdd}} {fall + EDGE:.6e} 0"
                     f" {rise:.6e} 0 {rise + EDGE:.6e} {{vdd}}")
        lines.append(
            f"vrst_src rst_src 0 pwl(0 0 {self.release:.6e} 0 "
            f"{self.release + EDGE:.6e} {{vdd}}{pulse})")
        lines.append(f"vspd_src spd_src 0 {'{vdd}' if self.speed else '0'}")
        lines.append(f"vord_src ord_src 0 {'{vdd}' if self.order == 2 else '0'}")
        for name, sign in (("vinp_src", 1), ("vinn_src", -1)):
            values = " ".join(
                f"{time:.9e} {INPUT_COMMON + sign * value / 2:.6f}" for time, value in self.points)
            lines.append(f"{name} {name.replace('_src', '')}_in 0 pwl({values})")
        step = period / 20
        lines.append(f".tran {step:.3e} {self.stop_time():.6e} 0 {step:.3e}"
                     + (" uic" if self.ramp else ""))
        return "\n".join(lines) + "\n"

    def description(self):
        reset = {"reset": self.reset} if self.reset else {}
        return {
            "mode": self.mode,
            "order": self.order,
            "period": self.period,
            "frame_clocks": self.frame_clocks,
            "first_sample": self.first_sample,
            "wake": self.wake,
            "frames": self.frames,
            "steps": self.steps,
            "windows": self.windows,
            "lsb": LSB,
            **reset,
        }


# ---- Records ------------------------------------------------------------------


def sine(peak, frequency, crossing):
    """A sine that rises through zero at the time crossing."""
    return lambda time: peak * math.sin(2 * math.pi * frequency * (time - crossing))


def code_volts(code):
    """Differential input in the middle of a code."""
    return (code - 511) * LSB


def add_step_record(record, holds=3, near_rail=True):
    """Full-scale holds, each entered from the opposite rail, then a burst.

    Codes 983 then 1023 ahead of the first fall give S0 = 64, so the top
    plates sit at their extreme for eight bit cycles before the miss. A hold
    of three samples takes the search, the tracked sample after its miss and
    one in steady state; near_rail adds the hold 20 mV below -FS.
    """
    record.add_hold("code_983", 2, code_volts(983))
    record.add_hold("plus_preset", 1, FULL_SCALE)
    record.add_hold("minus_fs", holds, -FULL_SCALE, after_sample=True)
    record.add_hold("plus_fs", holds, FULL_SCALE)
    if near_rail:
        record.add_hold("minus_fs_20mv", holds, -FULL_SCALE - 0.020)
    start = len(record.frames)
    burst_start = record.sample_time(start) - STEP_LEAD * record.frame
    tone = BURST_RATIO / (record.frame)
    record.add_function("burst", 4, sine(BURST_PEAK, tone, burst_start))


def zero_crossing_record(mode, frequency):
    """Two settling frames, eight across a rising zero crossing, then steps.

    The steps are those of the function record cut to two samples a hold,
    without the hold below -FS, to keep the 32 kS/s run inside the sign-off
    command's time limit.
    """
    record = Record(mode)
    crossing = record.sample_time(2) + 4.5 * record.frame
    record.add_function("warm_up", 2, sine(SINE_PEAK, frequency, crossing))
    start = record.add_function("crossing", 8, sine(SINE_PEAK, frequency, crossing))
    record.windows["power"] = [start, start + 8]
    add_step_record(record, holds=2, near_rail=False)
    return record


def function_record():
    """Most of a half period of a -1 dBFS sine, then steps and a burst."""
    record = Record("fast")
    frequency = 25e3
    centre = record.sample_time(8)
    record.add_function("sine", 16, sine(SINE_PEAK, frequency, centre))
    add_step_record(record)
    return record


def second_order_record():
    """The steep part of a 15 kHz sine in second order, then steps and a burst.

    The first three samples after reset start in first order, so the sine
    crosses zero at sample 7, and samples 0 to 2 lie more than 30 degrees
    before the crossing. After a full-scale step the second difference keeps
    S0 at 512 for the two samples that follow the miss, so each hold takes
    four samples to reach steady state.
    """
    record = Record("fast", order=2)
    frequency = 15e3
    crossing = record.sample_time(7)
    record.add_function("warm_up", 3, sine(SINE_PEAK, frequency, crossing))
    start = record.add_function("sine", 9, sine(SINE_PEAK, frequency, crossing))
    record.windows["power"] = [start, start + 9]
    add_step_record(record, holds=4, near_rail=False)
    return record


def idle_record():
    """Mid-scale input: a plain SAR, one tracked sample, then idle."""
    record = Record("slow")
    record.add_function("settle", 2, lambda time: 0.1 * LSB)
    record.add_function("idle", 1, lambda time: 0.1 * LSB)
    record.windows["idle"] = [1, 2]
    return record


def ecg_record():
    """The ECG's steepest stretch (R downstroke, 0.6 LSB a sample), its worst case."""
    record = Record("slow")
    warm_up, window, tail = 3, 18, 1
    count = warm_up + window + tail
    volts = read_record(ECG_CASE).volts[ECG_FIRST - 1:ECG_FIRST + count + 1]
    instants = [record.sample_time(index) for index in range(-1, count + 1)]

    def ecg(time):
        return float(np.interp(time, instants, volts))

    record.add_function("warm_up", warm_up, ecg)
    start = record.add_function("ecg", window, ecg)
    record.windows["power"] = [start, start + window]
    record.add_function("tail", tail, ecg)
    return record


def reset_record():
    """RST_N pulsed in the restart of a missed search, then four fresh samples.

    Three frames settle at code 60, and a step to +FS makes the fourth
    search miss at its third comparison and restart from mid-scale. RST_N
    falls a quarter clock after the seventh edge of that search, while the
    drivers settle the restart's fifth code, and is released after three
    edges. The input moves at the fall to code 260, far from the 1023 that
    the search was heading for. The first sample after the release is a
    plain SAR, the second starts from the largest step because the history
    holds zero after reset, and the third and fourth are tracked.
    """
    record = Record("fast")
    record.add_hold("settle", 3, code_volts(60))
    start = record.add_hold("interrupted", 1, FULL_SCALE)
    fall = record.sample_time(start) + 7.25 * record.period
    record.add_reset(fall, fall + (RESET_EDGES + 0.25) * record.period)
    record.add_hold("first", 1, code_volts(260))
    record.add_hold("step_up", 1, code_volts(266))
    record.add_hold("step_down", 1, code_volts(262))
    record.add_hold("hold", 1, code_volts(262))
    return record


def powerup_record():
    """Supplies ramped from 0 V in 1 us, RST_N released 100 ns later, +0.6 V held.

    CLK runs from the start and every node starts at 0 V. The first sample
    after the release is a plain SAR from mid-scale, the second starts from
    the largest step and the third is tracked; each is judged at its VALID.
    """
    record = Record("fast", reset_edges=21, ramp=1e-6)
    record.add_hold("powerup", 3, 0.6)
    return record


RECORDS = {
    "adc_function": (function_record, "whole ADC, 800 kS/s, sine, steps and burst"),
    "adc_second": (second_order_record,
                   "whole ADC, 800 kS/s, second order, sine, steps and burst"),
    "adc_fast": (lambda: zero_crossing_record("fast", 10e3), "whole ADC, 800 kS/s, 10 kHz"),
    "adc_slow": (lambda: zero_crossing_record("slow", 1e3), "whole ADC, 32 kS/s, 1 kHz"),
    "adc_idle": (idle_record, "whole ADC, 32 kS/s, idle"),
    "adc_reset": (reset_record, "whole ADC, 800 kS/s, RST_N pulsed in a search"),
    "adc_ecg": (ecg_record, "whole ADC, 32 kS/s, ECG R downstroke"),
    "adc_powerup": (powerup_record, "whole ADC, 800 kS/s, from power-up"),
}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path("build/stimulus")
    folder.mkdir(parents=True, exist_ok=True)
    for name, (build, title) in RECORDS.items():
        record = build()
        (folder / f"{name}.inc").write_text(record.spice(f"{name}: {title}"))
        (folder / f"{name}.json").write_text(json.dumps(record.description(), indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
