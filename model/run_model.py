#!/usr/bin/env python3
# --------------------------------------------------------------------------
# run_model.py    Controller and core model on one input record
# --------------------------------------------------------------------------
"""Run the real-number model around the controller RTL in Icarus.

Usage: python3 model/run_model.py PARAMS INPUT OUTPUT [SEED]

The testbench reads INPUT (one differential input a frame) and PARAMS (the
characterised core), and writes one line a converted frame to OUTPUT.
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "cietrak_ctrl.sv",
           ROOT / "model" / "cietrak_core_model.sv",
           ROOT / "model" / "model_tb.sv"]
TIME_LIMIT = 600                # s, for the longest record


class ModelError(Exception):
    """The model did not convert its record."""


def characterise(folder):
    """Characterise the core at the run's corner into FOLDER/model.params."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "model.params"
    params.unlink(missing_ok=True)
    with open(folder / "characterise.log", "w") as log:
        done = subprocess.run([sys.executable, str(ROOT / "model" / "characterise.py"), str(params)],
                              cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not params.is_file():
        raise ModelError(f"characterisation failed, see {folder / 'characterise.log'}")
    return params


def compile_model(folder, sources=SOURCES, defines=(), name="model_tb.vvp"):
    """Build the testbench from SOURCES into FOLDER/NAME, with each of DEFINES."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / name
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(image),
                           *(f"-D{define}" for define in defines), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise ModelError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(image, params, record, output, seed=1, vcd=None, order=1):
    """Convert RECORD on a built testbench; returns its log. VCD dumps the controller.

    ORDER is the prediction order, 1 or 2, held on the ORDER pin for the
    whole record.
    """
    if order not in (1, 2):
        raise ModelError(f"prediction order {order!r}, expected 1 or 2")
    output = Path(output)
    output.unlink(missing_ok=True)
    command = ["vvp", "-n", str(image), f"+params={params}", f"+seed={seed}",
               f"+input={record}", f"+output={output}", f"+order={order - 1}"]
    if vcd:
        Path(vcd).unlink(missing_ok=True)
        command.append(f"+vcd={vcd}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model ran past {TIME_LIMIT} s on {record}") from None
    log = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in log or "$finish called" not in log:
        raise ModelError(f"the model stopped on {record}:\n{log}")
    if not output.is_file():
        raise ModelError(f"the model wrote no {output}")
    if f"# order = {order}" not in output.read_text().splitlines():
        raise ModelError(f"{output} was not converted in order {order}")
    if vcd and not Path(vcd).is_file():
        raise ModelError(f"the model wrote no {vcd}")
    return log


def run_model(params, record, output, seed=1, folder=None, order=1):
    """Convert RECORD with the core of PARAMS; returns the testbench's log."""
    folder = Path(folder) if folder else Path(output).parent
    return simulate(compile_model(folder), params, record, output, seed, order=order)


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        run_model(argv[1], argv[2], argv[3], int(argv[4]) if len(argv) == 5 else 1)
    except ModelError as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
