#!/usr/bin/env python3
# --------------------------------------------------------------------------
# characterise.py    Analog core parameters for the real-number model
# --------------------------------------------------------------------------
"""Characterise the analog core at the run's corner and mismatch seed.

Usage: python3 model/characterise.py OUT.params

It runs inside a signoff command bench and prints each figure as
"name = value". A failed simulation, measure or check ends with a non-zero
exit and leaves no parameter file.
"""

import importlib.util
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MINUTES = 5
FAILED = 999
SPEEDS = ("fast", "slow")
SMALL_EDGES = (2, 3)
EDGES = (2, 3, 4, 5)
POLARITY = {2: -1, 3: 1, 4: -1, 5: 1}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(Exception):
    """A simulation or a figure failed, so no parameter may be written."""


def load_bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dac_linearity = load_bench_module("dac_linearity")
spice_deck = load_bench_module("spice_deck")


# ---- Environment ------------------------------------------------------------


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
             "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set. Run it from a signoff command bench.")
    if "SIGNOFF_SEED" not in os.environ:
        raise CharacteriseError("SIGNOFF_SEED not set. Run it from a signoff command bench.")
    settings = {name: os.environ[name] for name in names + ("SIGNOFF_SEED",)}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise CharacteriseError(f"{name} names no file: {settings[name]}")
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise CharacteriseError(f"{name} = {settings[name]!r} is not a number") from None
    return settings


# ---- Simulation ---------------------------------------------------------------


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(settings, name, deck, cpu, params=(), outputs=()):
    """Run DECK through the benches' deck runner in its own folder; returns the log."""
    folder = Path(settings["SIGNOFF_DIR"]) / name
    before = child_cpu()
    start = time.monotonic()
    try:
        run = spice_deck.write_deck(deck, folder, params=params)
        text = spice_deck.run(run, folder, MINUTES, outputs=outputs)
    except spice_deck.SimulationError as error:
        raise CharacteriseError(f"{name}: {error}") from None
    cpu[name] = child_cpu() - before
    print(f"characterise: {name} took {cpu[name]:.1f} s CPU, {time.monotonic() - start:.1f} s wall",
          file=sys.stderr)
    return text


def figures(text, names, source):
    """Each name printed exactly once as "name = number"."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise CharacteriseError(f"{source}: {name} printed {len(found)} times, expected once")
        value = float(found[0])
        if not math.isfinite(value):
            raise CharacteriseError(f"{source}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


# ---- Capacitor arrays -----------------------------------------------------------


def capacitances(settings, cpu):
    simulate(settings, "cap_dac_match", ROOT / "benches" / "cap_dac_match.sp", cpu,
             outputs=["cap_dac_match.txt"])
    path = Path(settings["SIGNOFF_DIR"]) / "cap_dac_match" / "cap_dac_match.txt"
    try:
        values = dac_linearity.load_capacitances(path)
    except dac_linearity.MeasureError as error:
        raise CharacteriseError(f"cap_dac_match: {error}") from None
    return {side + terminal: values[side][terminal]
            for side in dac_linearity.SIDES for terminal in dac_linearity.TERMINALS}


# ---- Comparator offset ------------------------------------------------------------


def offset(settings, cpu):
    text = simulate(settings, "comparator_offset", ROOT / "benches" / "comparator_offset.sp", cpu)
    value = figures(text, ["offset_mv"], "comparator_offset")["offset_mv"]
    if abs(value) >= FAILED:
        raise CharacteriseError("comparator_offset: a bisection step gave no clean decision, "
                                "or the threshold lies outside the search range")
    return value


# ---- Decision time ----------------------------------------------------------------


def fit_decision(points, vdd):
    """Least-squares t0 and tau of t = t0 + tau ln(vdd/|overdrive|)."""
    overdrive = np.array([abs(point[0]) for point in points], dtype=float) * 1e-3
    decision = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(overdrive)) and np.all(np.isfinite(decision))):
        raise CharacteriseError("decision-time fit: a point is not a number")
    if np.any(overdrive <= 0) or len(np.unique(overdrive)) < 2:
        raise CharacteriseError("decision-time fit needs two or more overdrives, none of them zero")
    basis = np.column_stack([np.ones_like(overdrive), np.log(vdd / overdrive)])
    (t0, tau), *_ = np.linalg.lstsq(basis, decision, rcond=None)
    residual = decision - basis @ np.array([t0, tau])
    return float(t0), float(tau), float(np.max(np.abs(residual)))


def decision_times(settings, offset_mv, cpu):
    text = simulate(settings, "char_speed", ROOT / "model" / "char_speed.sp", cpu,
                    params=[f".param offset = {offset_mv * 1e-3:.9e}"])
    names = [f"{speed}_{kind}_{edge}" for speed in SPEEDS for edge in EDGES
             for kind in ("input_mv", "decision_ns")]
    names += [f"{speed}_integration_ns_{edge}" for speed in SPEEDS for edge in SMALL_EDGES]
    values = figures(text, names, "char_speed")

    result = {}
    for speed in SPEEDS:
        points = []
        for edge in EDGES:
            decision = values[f"{speed}_decision_ns_{edge}"]
            overdrive = values[f"{speed}_input_mv_{edge}"] - offset_mv
            if decision <= 0:
                raise CharacteriseError(f"char_speed: {speed} decision {edge} missed its low half "
                                        "or went the wrong way")
            if np.sign(overdrive) != POLARITY[edge]:
                raise CharacteriseError(f"char_speed: {speed} input {edge} lies on the wrong side "
                                        f"of the offset ({overdrive:+.3f} mV)")
            points.append((overdrive, decision))
        t0, tau, residual = fit_decision(points, settings["SIGNOFF_VDD"])
        if not tau > 0:
            raise CharacteriseError(f"char_speed: {speed} decision time does not fall with overdrive")
        result[f"t0_{speed}_ns"] = t0
        result[f"tau_{speed}_ns"] = tau
        result[f"{speed}_residual_ns"] = residual
        result[f"{speed}_points"] = points
        result[f"{speed}_integration_ns"] = integration_time(values, speed)
    return result


def integration_time(values, speed):
    """Mean integration time of SPEED over the two small decisions, in ns."""
    times = []
    for edge in SMALL_EDGES:
        name = f"{speed}_integration_ns_{edge}"
        if name not in values:
            raise CharacteriseError(f"char_speed: no {name}")
        times.append(values[name])
    if not all(value > 0 for value in times):
        raise CharacteriseError(f"char_speed: the {speed} integration time was not measured")
    return float(np.mean(times))


# ---- Comparator noise ---------------------------------------------------------------


def noise(settings, integration_ns, cpu):
    """Input-referred rms noise of one decision at each speed, from the .noise density.

    The drain noise is referred through the low-frequency gain, which is the
    pair's transconductance. The rise of the gain above 1 GHz is feedthrough
    of the gate-drain capacitance, which adds no charge for a held input.
    """
    outputs = [f"char_noise_{speed}.txt" for speed in SPEEDS]
    text = simulate(settings, "char_noise", ROOT / "model" / "char_noise.sp", cpu, outputs=outputs)
    held_nodes = ("drain_n_v", "drain_p_v", "latch_n_v", "latch_p_v")
    result = {}
    for speed in SPEEDS:
        bias = figures(text, [f"{speed}_{name}" for name in held_nodes + ("pair_current_ua",)],
                       "char_noise")
        if bias[f"{speed}_pair_current_ua"] <= 0:
            raise CharacteriseError(f"char_noise: the input pair carries no current in {speed} mode")
        if min(bias[f"{speed}_{name}"] for name in held_nodes) < 0.8 * settings["SIGNOFF_VDD"]:
            raise CharacteriseError(f"char_noise: drains or latch nodes are not held near VDD "
                                    f"in {speed} mode")
        path = Path(settings["SIGNOFF_DIR"]) / "char_noise" / f"char_noise_{speed}.txt"
        frequency, gain, output = read_noise(path)
        result[speed] = referred_noise(frequency, gain, output, integration_ns[speed] * 1e-9)
    return result


def read_noise(path):
    """Frequency, gain and drain noise columns of a char_noise data file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"char_noise: no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CharacteriseError(f"char_noise: unreadable row in {path} ({error})") from None
    if header != ["frequency", "gain", "output"] or rows.shape[1] != 3 or rows.shape[0] < 20:
        raise CharacteriseError(f"char_noise: {path} has not the expected columns")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 1:] <= 0):
        raise CharacteriseError(f"char_noise: non-finite or non-positive values in {path}")
    return rows.T


def referred_noise(frequency, gain, output, period):
    """Input-referred rms noise of an integration over PERIOD, and the density.

    OUTPUT is the drain noise density and GAIN the transconductance from the
    inputs, both over FREQUENCY. The density is weighted by the integrator's
    sinc squared, which for a white density gives density^2 / (2 PERIOD).
    """
    bandwidth = 1 / (2 * period)
    transconductance = gain[0]
    inside = frequency <= bandwidth
    if np.max(np.abs(gain[inside] / transconductance - 1)) > 0.25:
        raise CharacteriseError("char_noise: the gain is not flat within the noise bandwidth")
    if frequency[-1] < 20 / period:
        raise CharacteriseError("char_noise: the sweep ends below twenty times 1/T")

    # the log-log density on a grid fine enough for the sinc^2 ripple
    density = output / transconductance
    grid = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 40000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = np.sinc(grid * period) ** 2
    integrand = power * weight
    variance = float(np.sum(np.diff(grid) * (integrand[1:] + integrand[:-1]) / 2))
    # beyond the sweep, sin^2 averages to 1/2 over a flat density
    variance += power[-1] / (2 * math.pi ** 2 * period ** 2 * frequency[-1])

    white = float(np.interp(math.log(bandwidth), np.log(frequency), density))
    return {"noise_uv": math.sqrt(variance) * 1e6,
            "density_nv": white * 1e9}


# ---- Driver settling ----------------------------------------------------------------


def driver(settings, cpu):
    text = simulate(settings, "driver_settling", ROOT / "benches" / "driver_settling.sp", cpu)
    values = figures(text, ["tau_fast_ns", "tau_slow_ns"], "driver_settling")
    for name, value in values.items():
        if not 0 < value < FAILED:
            raise CharacteriseError(f"driver_settling: {name} = {value:g}, the edge did not settle "
                                    "to 0.5 LSB in its window")
    return {"driver_tau_fast_ns": values["tau_fast_ns"], "driver_tau_slow_ns": values["tau_slow_ns"]}


# ---- Parameter file ------------------------------------------------------------------

ORDER = (["vdd", "vref", "vcm", "temp"]
         + [f"p{terminal}" for terminal in dac_linearity.TERMINALS]
         + [f"n{terminal}" for terminal in dac_linearity.TERMINALS]
         + ["offset_mv", "noise_fast_uv", "noise_slow_uv",
            "t0_fast_ns", "tau_fast_ns", "t0_slow_ns", "tau_slow_ns",
            "driver_tau_fast_ns", "driver_tau_slow_ns"])
LABELS = {"noise_fast_uv": "noise_fast_estimate_uv", "noise_slow_uv": "noise_slow_estimate_uv"}


def write_parameters(path, settings, values, notes):
    missing = [name for name in ORDER if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacteriseError(f"no value for {', '.join(missing)}")
    seed = settings["SIGNOFF_SEED"] or "none"
    lines = ["* Cietrak analog core parameters, written by model/characterise.py",
             f"* corner {settings['SIGNOFF_CORNER']}, mismatch seed {seed}"]
    for name in ORDER:
        lines.extend(notes.get(name, []))
        lines.append(f"{name} = {values[name]:.6g}")
    temporary = path.with_name(path.name + ".partial")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)


def characterise(out_path):
    out_path = Path(out_path)
    # a failed run must not leave an earlier file behind for the model
    out_path.unlink(missing_ok=True)
    settings = environment()
    cpu = {}

    values = {"vdd": settings["SIGNOFF_VDD"], "vref": settings["SIGNOFF_VREF"],
              "vcm": settings["SIGNOFF_VCM"], "temp": settings["SIGNOFF_TEMP"]}
    values.update(capacitances(settings, cpu))
    values["offset_mv"] = offset(settings, cpu)
    speed = decision_times(settings, values["offset_mv"], cpu)
    for name in ("t0_fast_ns", "tau_fast_ns", "t0_slow_ns", "tau_slow_ns"):
        values[name] = speed[name]
    integration = {name: speed[f"{name}_integration_ns"] for name in SPEEDS}
    estimate = noise(settings, integration, cpu)
    for name in SPEEDS:
        values[f"noise_{name}_uv"] = estimate[name]["noise_uv"]
    values.update(driver(settings, cpu))

    notes = {"vdd": ["* Operating point (V, V, V, C)"],
             "pb9": ["* Positive array, capacitance of each terminal to the top plate (fF)"],
             "nb9": ["* Negative array, capacitance of each terminal to the top plate (fF)"],
             "offset_mv": ["* Comparator, referred to its own inputs"],
             "noise_fast_uv": ["* Noise estimates from .noise with the pair drains and latch nodes",
                               "* held at VDD, each over its speed's own integration time"],
             "t0_fast_ns": ["* Decision time t0 + tau ln(vdd/|dV|), CLK falling to OUTP at vdd/2,",
                            "* dV the overdrive V(INP) - V(INN) - offset_mv"],
             "driver_tau_fast_ns": ["* MSB bottom-plate settling, VREF through 20 ohm"]}
    for name in SPEEDS:
        notes["noise_fast_uv"].append(f"* noise_{name}_uv is an estimate, "
                                      f"{estimate[name]['density_nv']:.2f} nV/rtHz over "
                                      f"{integration[name]:.3f} ns")
    for speed_name in SPEEDS:
        points = ", ".join(f"{overdrive:+.2f} mV {decision:.3f} ns"
                           for overdrive, decision in speed[f"{speed_name}_points"])
        notes[f"t0_{speed_name}_ns"] = notes.get(f"t0_{speed_name}_ns", []) + [
            f"* {speed_name} decisions at {points}",
            f"* {speed_name} fit, worst residual {speed[f'{speed_name}_residual_ns'] * 1e3:.0f} ps"]
    write_parameters(out_path, settings, values, notes)

    values["cpu_s"] = cpu
    for name in SPEEDS:
        values[f"noise_{name}_density_nv"] = estimate[name]["density_nv"]
        values[f"{name}_integration_ns"] = integration[name]
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 model/characterise.py OUT.params", file=sys.stderr)
        return 2
    try:
        values = characterise(argv[1])
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"{LABELS.get(name, name)} = {values[name]:.6g}")
    print(f"characterise: {sum(values['cpu_s'].values()):.1f} s CPU in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
