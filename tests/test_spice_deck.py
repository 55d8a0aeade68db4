# --------------------------------------------------------------------------
# test_spice_deck.py    Command-bench deck writer and runner
# --------------------------------------------------------------------------

import shutil
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice_deck  # noqa: E402

IMAGE = ROOT / "build" / "rtl" / "cietrak_cosim.vvp"

# The controller alone at 800 kS/s: TRACK must rise and fall once a frame
# (25 clocks, 1.25 us) if the co-simulator runs.
COSIM_DECK = """\
co-simulated controller
vclk clk 0 pulse(0 1.8 0 1n 1n 24n 50n)
vrst rst 0 pwl(0 0 60n 0 61n 1.8)
vspd spd 0 1.8
vord ord 0 0
vdec dec 0 0
ain [clk rst spd ord dec] [dclk drst dspd dord ddec] pin_in
.model pin_in adc_bridge(in_low=0.9 in_high=0.9)
actrl [dclk drst dspd dord ddec]
+ [dtrack dfire dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+  dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid dspeed] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{image}"]
aout [dtrack] [track] pin_out
.model pin_out dac_bridge(out_low=0 out_high=1.8)
rtrack track 0 1meg
.control
set wr_singlescale
tran 1n 4u
wrdata track.dat v(track)
.endc
.end
"""


def track_edges(path):
    levels = [float(line.split()[1]) > 0.9 for line in path.read_text().splitlines()]
    return sum(1 for before, after in zip(levels, levels[1:]) if before != after)


# ---- Folders with capitals ---------------------------------------------------------


def test_cosim_deck_runs_from_a_folder_with_capitals(tmp_path, signoff_environment):
    if not IMAGE.is_file():
        pytest.fail(f"no {IMAGE}: build it with make rtl")
    images = tmp_path / "Images"
    images.mkdir()
    image = images / "Cietrak_Cosim.vvp"
    shutil.copyfile(IMAGE, image)
    deck = tmp_path / "Cosim.sp"
    deck.write_text(COSIM_DECK.replace("{image}", str(image)))
    folder = tmp_path / "Run" / "Cosim"

    run = spice_deck.write_deck(deck, folder)
    text = run.read_text()
    assert 'sim_args=["cietrak_cosim.vvp"]' in text
    assert str(images) not in text
    assert (folder / "cietrak_cosim.vvp").is_file()

    spice_deck.run(run, folder, minutes=5, outputs=["track.dat"])
    assert track_edges(folder / "track.dat") >= 4


def test_harness_image_is_passed_by_a_lowercase_name(tmp_path, signoff_environment):
    if not IMAGE.is_file():
        pytest.fail(f"no {IMAGE}: build it with make rtl")
    run = spice_deck.write_deck(ROOT / "benches" / "adc_fast.sp", tmp_path / "Run")
    lines = [line for line in run.read_text().splitlines() if "sim_args" in line]
    assert lines == ['.model ctrl d_cosim simulation="ivlng" sim_args=["cietrak_cosim.vvp"]']


# ---- Failures ------------------------------------------------------------------------


def test_missing_image_fails_before_the_run(tmp_path, signoff_environment):
    deck = tmp_path / "Cosim.sp"
    deck.write_text(COSIM_DECK.replace("{image}", str(tmp_path / "Nowhere.vvp")))
    with pytest.raises(spice_deck.SimulationError, match="no co-simulation image"):
        spice_deck.write_deck(deck, tmp_path / "Run")


def test_absolute_path_in_a_string_fails(tmp_path, signoff_environment):
    deck = tmp_path / "Deck.sp"
    deck.write_text(f'deck\n.control\nwrdata "{tmp_path}/Out.dat" v(a)\n.endc\n.end\n')
    with pytest.raises(spice_deck.SimulationError, match="absolute path in a string"):
        spice_deck.write_deck(deck, tmp_path / "Run")


def test_image_that_cannot_be_opened_stops_the_run_at_once(tmp_path, signoff_environment):
    # Written by hand, past the writer, as a deck from before the fix was.
    folder = tmp_path / "Run"
    folder.mkdir()
    deck = folder / "run.sp"
    deck.write_text(COSIM_DECK.replace("{image}", "Missing.vvp"))
    start = time.monotonic()
    with pytest.raises(spice_deck.SimulationError, match="co-simulator failed"):
        spice_deck.run(deck, folder, minutes=3, outputs=["track.dat"])
    assert time.monotonic() - start < 120
