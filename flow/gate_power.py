#!/usr/bin/env python3
# --------------------------------------------------------------------------
# gate_power.py    Routed controller at gate level: codes and power
# --------------------------------------------------------------------------
"""Simulate the routed netlist on the windows of two records and measure its
power from the simulated activity.

Usage: python3 flow/gate_power.py RESULTS FOLDER

RESULTS is the flow's results folder, FOLDER takes the windows, the
simulations and the logs. Figures are printed as "name = value"; anything
missing or garbled ends with a non-zero exit.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "signals"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model_measure  # noqa: E402
import run_model  # noqa: E402
from record import RecordError, generator_command, read_record, write_record  # noqa: E402

PARAMS     = ROOT / "tests" / "cases" / "model_nominal.params"
POWER_TCL  = ROOT / "flow" / "power.tcl"
TOP        = "cietrak_ctrl"
SCOPE      = "model_tb/ctrl"
SEED       = 1
WINDOW     = 2000               # frames
STA_LIMIT  = 600                # s, one power session

# mode, record, testbench clock period in ns
RECORDS = (("slow", ROOT / "tests" / "cases" / "ecg_60bpm.txt", 1.0e3 / 1.024),
           ("fast", ROOT / "tests" / "cases" / "sine_15khz.txt", 50.0))
ORDERS  = {1: "", 2: "_second"}  # prediction order and its figures' suffix

GATE_MISS      = (-1,)          # the netlist keeps no restarted flag
GATE_CELL      = re.compile(r"sky130_fd_sc_hd__s?dlclkp_\d+")
REGISTER_NAME  = re.compile(r"\\?([A-Za-z_][A-Za-z0-9_]*)(\[\d+\])?\$")
MODEL_SOURCES  = (ROOT / "model" / "cietrak_core_model.sv", ROOT / "model" / "model_tb.sv")
FIGURE         = re.compile(r"([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)")
DIODE_WARNING  = re.compile(r"Warning 16(48|50): .* (instance|net) ANTENNA_\w*(:DIODE)? "
                            r"not found\.")


class GateError(Exception):
    """The gate-level run or its measurement failed."""


def kit(*parts):
    """A file of the kit's sky130_fd_sc_hd library."""
    if not os.environ.get("PDK_ROOT"):
        raise GateError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)


# ---- Model output -----------------------------------------------------------


def read_frames(path, miss_values=(0, 1)):
    """Code, comparisons and VALID of each frame of a model_tb output record."""
    try:
        rows = model_measure.load_output(path, miss_values)
    except model_measure.MeasureError as error:
        raise GateError(str(error)) from None
    return {row["frame"]: (row["code"], row["comparisons"], row["valid"]) for row in rows}


def valid_edges(path):
    """Clock edges that found VALID high, from the record's closing line."""
    found = re.findall(r"^# valid_edges = (\d+)$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise GateError(f"{path}: {len(found)} valid_edges lines, expected one")
    return int(found[0])


def mismatches(reference, gate_level, column):
    """Frames whose COLUMN (0 code, 2 VALID) differs, and frames in one record only."""
    reference, other = read_frames(reference), read_frames(gate_level, GATE_MISS)
    absent = (None, None, None)
    return sum(1 for frame in reference.keys() | other.keys()
               if reference.get(frame, absent)[column] != other.get(frame, absent)[column])


def code_mismatches(reference, gate_level):
    return mismatches(reference, gate_level, 0)


def valid_mismatches(reference, gate_level):
    """Frames whose VALID differs, plus edges of VALID high that one netlist adds."""
    return (mismatches(reference, gate_level, 2)
            + abs(valid_edges(reference) - valid_edges(gate_level)))


def mean_comparisons(path):
    frames = read_frames(path, GATE_MISS)
    return sum(frame[1] for frame in frames.values()) / len(frames)


# ---- Clock gates in a netlist -----------------------------------------------
# Each register's clock: the free clock, or the gate of that instance name.
# Registers that the map leaves out sit behind DEFAULT_GATE. data is not
# listed, because synthesis merges it with last_code.

CLOCK_MAP    = {"free":         ("count", "valid", "wake"),
                "history_gate": ("last_code", "prior_code", "older_code", "depth")}
DEFAULT_GATE = "search_gate"
FREE         = "free"


def netlist_cells(text):
    """Cell type, instance name and pin-to-net map of each kit cell."""
    cells = []
    for match in re.finditer(r"^\s*(sky130_\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*?)\);", text,
                             re.MULTILINE | re.DOTALL):
        pins = {pin: net.strip() for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)",
                                                            match.group(3))}
        cells.append((match.group(1), match.group(2), pins))
    if len(cells) != len(re.findall(r"^\s*sky130_\w+\s", text, re.MULTILINE)):
        raise GateError("a kit cell of the netlist does not parse")
    return cells


def gate_name(instance):
    """The RTL instance of a gate cell: search_gate for \\search_gate.gate.latch."""
    return instance.lstrip("\\").split(".")[0]


def check_clock_map(path, clock_map=CLOCK_MAP, default=DEFAULT_GATE, clock="clk"):
    """Registers on each clock, by clock name, after checking every one.

    Every register must trace back to the clock port through buffers and
    through exactly the gate that the map gives it, or through none for the
    free clock. Each gate of the map must be there once and clock at least
    one register, and every free register must be found.
    """
    path = Path(path)
    if not path.is_file():
        raise GateError(f"no netlist {path}")
    cells = netlist_cells(path.read_text())
    if not cells:
        raise GateError(f"{path}: no kit cells")

    drivers = {}
    for cell, name, pins in cells:
        for pin in ("X", "Y", "GCLK"):
            if pins.get(pin):
                drivers[pins[pin]] = (cell, name, pins)
    clock_of = {register: owner for owner, registers in clock_map.items()
                for register in registers}
    expected_gates = sorted((set(clock_map) | {default}) - {FREE})
    gates = sorted(gate_name(name) for cell, name, _ in cells if GATE_CELL.fullmatch(cell))
    if gates != expected_gates:
        raise GateError(f"{path}: clock gates {', '.join(gates) or 'none'}, "
                        f"expected {', '.join(expected_gates)}")

    counts = {owner: 0 for owner in [FREE, *expected_gates]}
    seen = set()
    for cell, name, pins in cells:
        if "CLK" not in pins or GATE_CELL.fullmatch(cell):
            continue
        match = REGISTER_NAME.match(name)
        if not match:
            raise GateError(f"{path}: cannot tell the register of {name}")
        register = match.group(1)
        net, through = pins["CLK"], []
        for _ in range(len(cells)):
            if net == clock:
                break
            if net not in drivers:
                raise GateError(f"{path}: {name} is clocked from undriven net {net}")
            driver_cell, driver, driver_pins = drivers[net]
            if GATE_CELL.fullmatch(driver_cell):
                through.append(gate_name(driver))
                net = driver_pins.get("CLK")
            elif set(driver_pins) - {"X", "Y"} == {"A"}:
                net = driver_pins["A"]
            else:
                raise GateError(f"{path}: {name} is clocked through {driver_cell} {driver}")
        else:
            raise GateError(f"{path}: the clock of {name} loops")
        owner = clock_of.get(register, default)
        if through != ([] if owner == FREE else [owner]):
            raise GateError(f"{path}: {name} is clocked through {' and '.join(through) or 'no gate'}"
                            f", expected {'no gate' if owner == FREE else owner}")
        seen.add(register)
        counts[owner] += 1
    missing = set(clock_map.get(FREE, ())) - seen
    if missing:
        raise GateError(f"{path}: no register {', '.join(sorted(missing))}")
    empty = [owner for owner, count in counts.items() if count == 0 and owner != FREE]
    if empty:
        raise GateError(f"{path}: no register behind {', '.join(empty)}")
    return counts


# ---- Simulation -------------------------------------------------------------


def run(command, log, limit, env=None):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=limit, env=env)
    except subprocess.TimeoutExpired:
        raise GateError(f"{command[0]} ran past {limit} s, see {log}") from None
    except FileNotFoundError:
        raise GateError(f"{command[0]} not found") from None
    text = Path(log).read_text()
    if done.returncode != 0:
        lines = text.strip().splitlines() or ["no output"]
        raise GateError(f"{command[0]} failed, see {log}: {lines[-1]}")
    return text


def compile_bench(image, sources, defines):
    try:
        run_model.compile_model(image.parent, sources, defines, image.name)
    except run_model.ModelError as error:
        raise GateError(str(error)) from None


def simulate(image, record, output, vcd=None, order=1):
    try:
        log = run_model.simulate(image, PARAMS, record, output, SEED, vcd, order)
    except run_model.ModelError as error:
        raise GateError(str(error)) from None
    output.with_suffix(".log").write_text(log)


def write_window(source, path, mode):
    try:
        record = read_record(source)
    except RecordError as error:
        raise GateError(str(error)) from None
    if record.mode != mode:
        raise GateError(f"{source} is in {record.mode} mode, expected {mode}")
    if len(record.volts) < WINDOW:
        raise GateError(f"{source} holds {len(record.volts)} samples, fewer than {WINDOW}")
    write_record(path, record.volts[:WINDOW], mode, generator_command(sys.argv),
                 notes=[f"The first {WINDOW} frames of {source.relative_to(ROOT)}"])


# ---- Power ------------------------------------------------------------------


def measure_power(name, netlist, spef, sdc, vcd, period, log, liberty=None,
                  scope=SCOPE, top=TOP, gate_cells="sky130_fd_sc_hd__dlclkp_*"):
    """Figures of flow/power.tcl, each led by NAME."""
    if liberty is None:
        liberty = kit("lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
    env = dict(os.environ, POWER_LIBERTY=str(liberty), POWER_NETLIST=str(netlist),
               POWER_SPEF=str(spef), POWER_SDC=str(sdc), POWER_VCD=str(vcd),
               POWER_TOP=top, POWER_SCOPE=scope, POWER_PERIOD_NS=repr(float(period)),
               POWER_NAME=name, POWER_GATE_CELLS=gate_cells)
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(POWER_TCL)], log, STA_LIMIT, env)

    # The routed netlist leaves out the antenna diodes, cells without logic,
    # that the SPEF still names; OpenSTA warns and drops their pin capacitance,
    # under 1 fF each. Any other warning stops the run.
    for line in text.splitlines():
        if line.startswith(("Warning", "Error")) and not DIODE_WARNING.fullmatch(line):
            raise GateError(f"{log}: {line}")
    figures = {match.group(1): float(match.group(2))
               for match in map(FIGURE.fullmatch, text.splitlines()) if match}
    for figure in figures:
        if figure.endswith("_pins"):
            figures[figure] = int(figures[figure])
    parts = ("", "_clock", "_register", "_combinational", "_gate")
    expected = [f"{name}{part}_uw" for part in parts] + [f"{name}_unannotated_pins"]
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise GateError(f"no {', '.join(missing)} in {log}")
    if figures[f"{name}_unannotated_pins"] != 0:
        raise GateError(f"unannotated pins, see {log}")
    return figures


# ---- Run --------------------------------------------------------------------


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    results, folder = Path(argv[1]), Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for netlist in ("1_2_yosys.v", "6_final.v"):
            counts = check_clock_map(results / netlist)
            print(f"{netlist}: " + ", ".join(f"{count} registers on {owner}"
                                             for owner, count in counts.items()))
        figures["gated_registers"] = counts[DEFAULT_GATE]
        figures["history_registers"] = counts["history_gate"]

        rtl_image, gate_image = folder / "rtl.vvp", folder / "gate.vvp"
        compile_bench(rtl_image, run_model.SOURCES, [])
        compile_bench(gate_image, [kit("verilog", "primitives.v"),
                                   kit("verilog", "sky130_fd_sc_hd.v"),
                                   results / "6_final.v", *MODEL_SOURCES],
                      ["FUNCTIONAL", "UNIT_DELAY=#1", "GATE_LEVEL"])

        code_errors, valid_errors = 0, 0
        for mode, source, period in RECORDS:
            window = folder / f"{mode}_window.txt"
            write_window(source, window, mode)
            for order, suffix in ORDERS.items():
                run = f"{mode}{suffix}"
                rtl_output, gate_output = folder / f"{run}_rtl.out", folder / f"{run}_gate.out"
                vcd = folder / f"{run}.vcd"
                simulate(rtl_image, window, rtl_output, order=order)
                simulate(gate_image, window, gate_output, vcd, order)
                code_errors += code_mismatches(rtl_output, gate_output)
                valid_errors += valid_mismatches(rtl_output, gate_output)
                figures[f"mean_comparisons_{run}"] = mean_comparisons(gate_output)
                figures.update(measure_power(f"power_{run}", results / "6_final.v",
                                             results / "6_final.spef", results / "6_final.sdc",
                                             vcd, period, folder / f"power_{run}.log"))
                vcd.unlink()
        figures["gate_code_mismatches"] = code_errors
        figures["gate_valid_mismatches"] = valid_errors
    except GateError as error:
        print(f"gate_power: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
