# --------------------------------------------------------------------------
# test_adc_record.py    Compared label of the whole-ADC record bench
# --------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "model", "signals"):
    sys.path.insert(0, str(ROOT / folder))

import adc_record  # noqa: E402
import spice_deck  # noqa: E402

FRAMES = ["warm_up", "warm_up", "ecg", "ecg", "tail"]


def describe(folder, frames=FRAMES):
    description = {"mode": "slow", "period": 1e-6, "frame_clocks": 32, "first_sample": 1e-6,
                   "wake": [0.2e-6, 0.4e-6], "frames": frames, "steps": [], "windows": {"power": [2, 4]},
                   "lsb": 3.0 / 1024}
    (folder / "adc_test.json").write_text(json.dumps(description))


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A stimulus folder with one description, and a deck that records its call."""
    calls = []

    def write_deck(deck, folder, *args, **kwargs):
        calls.append(deck)
        raise spice_deck.SimulationError("deck stopped here")

    monkeypatch.setattr(adc_record, "STIMULUS", tmp_path)
    monkeypatch.setattr(adc_record.spice_deck, "write_deck", write_deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    describe(tmp_path)
    return calls


# ---- Label on the command line ------------------------------------------------


def test_unknown_label_stops_before_the_deck(bench, capsys):
    assert adc_record.main(["adc_record.py", "adc_test", "crossing"]) == 1
    printed = capsys.readouterr()
    assert "no frame labelled crossing" in printed.err
    assert "code_diff_lsb" not in printed.out
    assert bench == []


def test_known_label_reaches_the_deck(bench, capsys):
    assert adc_record.main(["adc_record.py", "adc_test", "ecg"]) == 1
    assert "deck stopped here" in capsys.readouterr().err
    assert [deck.name for deck in bench] == ["adc_test.sp"]


def test_label_is_required(bench, capsys):
    assert adc_record.main(["adc_record.py", "adc_test"]) == 2
    assert "BENCH LABEL" in capsys.readouterr().err
    assert bench == []


def test_missing_description_fails(bench, tmp_path, capsys):
    (tmp_path / "adc_test.json").unlink()
    assert adc_record.main(["adc_record.py", "adc_test", "ecg"]) == 1
    assert "no description" in capsys.readouterr().err
    assert bench == []


# ---- Frames compared ------------------------------------------------------------


def converted(codes):
    return [{"frame": frame, "label": label, "code": code}
            for frame, (label, code) in enumerate(zip(FRAMES, codes))]


def test_difference_over_the_labelled_frames_only():
    # The warm-up and tail frames are 100 and 900 codes off and must not count.
    record = converted([100, 100, 500, 510, 0])
    assert adc_record.code_difference(record, {0: 200, 1: 200, 2: 502, 3: 509, 4: 900},
                                      "ecg") == 2
    assert adc_record.code_difference(record, {0: 200, 1: 200, 2: 501, 3: 513, 4: 900},
                                      "ecg") == 3


def test_label_without_frames_fails():
    record = converted([100, 100, 500, 510, 0])
    with pytest.raises(adc_record.AgreementError, match="no frame labelled crossing"):
        adc_record.code_difference(record, {frame: 0 for frame in range(5)}, "crossing")
