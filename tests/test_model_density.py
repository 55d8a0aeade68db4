# --------------------------------------------------------------------------
# test_model_density.py    Known-answer tests of the code-density linearity
# --------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "signals"))

import model_density as density  # noqa: E402
import model_measure as measure  # noqa: E402
import record  # noqa: E402

LSB   = 3.0 / 1024
CODES = 1024
HITS  = 16


def flat(hits=HITS, ends=200):
    counts = np.full(CODES, hits)
    counts[[0, -1]] = ends
    return counts


def quantised(volts):
    """The ADC's ideal code: code D spans (D - 511.5) to (D - 510.5) LSB."""
    return np.clip(np.floor(np.asarray(volts) / LSB + 511.5), 0, 1023).astype(int)


# ---- Ramp record ----------------------------------------------------------------


def test_ramp_record(tmp_path):
    density.write_input(tmp_path / "ramp.txt", ["benches/model_density.py", "--params", "x"])
    ramp = record.read_record(tmp_path / "ramp.txt")
    assert (ramp.mode, ramp.rate) == ("slow", 32000)
    assert ramp.header["generator"] == "benches/model_density.py"
    assert len(ramp.volts) == (1024 + 2 * 16) * 16
    assert np.all(np.diff(ramp.volts) > 0)
    assert ramp.volts[0] == pytest.approx(-1.5 - 16 * LSB, abs=LSB / 16)
    assert ramp.volts[-1] == pytest.approx(1.5 + 16 * LSB, abs=LSB / 16)


@pytest.mark.parametrize("threshold", [511.5, 512])
def test_rounded_ramp_gives_an_ideal_quantiser_equal_hits(tmp_path, threshold):
    density.write_input(tmp_path / "ramp.txt", ["benches/model_density.py"])
    volts = record.read_record(tmp_path / "ramp.txt").volts
    codes = np.clip(np.floor(volts / LSB + threshold), 0, 1023).astype(int)
    hits = density.histogram(codes)
    assert np.all(hits[1:-1] == HITS)
    dnl, inl = density.linearity(hits)
    assert np.all(dnl == 0)
    assert np.all(inl == 0)


# ---- DNL and INL ----------------------------------------------------------------


def test_ideal_histogram_reads_zero():
    dnl, inl = density.linearity(flat())
    assert len(dnl) == 1022
    assert len(inl) == 1023
    assert np.max(np.abs(dnl)) == 0
    assert np.max(np.abs(inl)) == 0


def test_end_codes_do_not_count():
    first, _ = density.linearity(flat(ends=20))
    second, _ = density.linearity(flat(ends=900))
    assert np.all(first == second)


def test_double_width_code():
    hits = flat()
    hits[300] = 2 * HITS
    dnl, inl = density.linearity(hits)
    # One LSB is the mean of 1022 codes that hold 1023 codes' hits.
    assert dnl[300 - 1] == pytest.approx(2 * 1022 / 1023 - 1)
    assert dnl.max() == pytest.approx(1.0, abs=0.01)
    assert dnl.min() == pytest.approx(-1 / 1023)
    assert inl[301 - 1] - inl[300 - 1] == pytest.approx(dnl[300 - 1])
    assert inl[300 - 1] == pytest.approx(-299 / 1023)
    assert inl.max() == pytest.approx(722 / 1023)
    assert inl.min() == pytest.approx(-299 / 1023)
    assert inl[-1] == pytest.approx(0, abs=1e-9)


def test_half_width_code_reads_negative():
    hits = flat()
    hits[700] = HITS // 2
    dnl, inl = density.linearity(hits)
    assert dnl[700 - 1] == pytest.approx(0.5 * 1022 / 1021.5 - 1)
    assert dnl.min() == pytest.approx(-0.5, abs=0.01)
    assert inl[701 - 1] - inl[700 - 1] == pytest.approx(-0.5, abs=0.01)


def test_bow_gives_the_inl_at_mid_scale():
    # Lower half 10 % wide, upper half 10 % narrow
    hits = flat(hits=20)
    hits[1:512] = 22
    hits[512:-1] = 18
    dnl, inl = density.linearity(hits)
    assert dnl.max() == pytest.approx(0.1)
    assert dnl.min() == pytest.approx(-0.1)
    assert inl.max() == pytest.approx(51.1)
    assert np.argmax(inl) + 1 == 512
    assert inl.min() == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("wide, narrow", [(200, 800), (800, 200)])
def test_worst_codes_in_either_order(wide, narrow):
    hits = flat(hits=20)
    hits[wide] = 30
    hits[narrow] = 10
    dnl, inl = density.linearity(hits)
    assert np.argmax(dnl) + 1 == wide
    assert np.argmin(dnl) + 1 == narrow
    assert dnl.max() == pytest.approx(0.5)
    assert dnl.min() == pytest.approx(-0.5)
    if wide < narrow:
        assert inl.max() == pytest.approx(0.5)
        assert inl.min() == pytest.approx(0, abs=1e-9)
    else:
        assert inl.max() == pytest.approx(0, abs=1e-9)
        assert inl.min() == pytest.approx(-0.5)


def test_missing_code_reads_minus_one():
    hits = flat()
    hits[400] = 0
    hits[401] = 2 * HITS
    dnl, inl = density.linearity(hits)
    assert dnl[400 - 1] == pytest.approx(-1)
    assert dnl[401 - 1] == pytest.approx(1)
    assert inl.max() == pytest.approx(0, abs=1e-9)
    assert inl[401 - 1] == pytest.approx(-1)


@pytest.mark.parametrize("end", [0, 1023])
def test_end_code_never_seen_fails(end):
    hits = flat()
    hits[end] = 0
    with pytest.raises(measure.MeasureError, match=f"code {end} never seen"):
        density.linearity(hits)


@pytest.mark.parametrize("hits, message", [
    (np.full(1023, 16), "1023 codes"),
    (np.full((2, 1024), 16), "2048 codes"),
    (flat(hits=3), "fewer than"),
    (flat().astype(float), "counts"),
    (np.where(np.arange(1024) == 9, -1, flat()), "counts"),
])
def test_garbled_histogram_fails(hits, message):
    with pytest.raises(measure.MeasureError, match=message):
        density.linearity(hits)


@pytest.mark.parametrize("codes, message", [
    ([], "no codes"),
    ([3, 1024], "outside"),
    ([-1, 3], "outside"),
    ([3.0, 4.0], "not integers"),
])
def test_garbled_codes_fail(codes, message):
    with pytest.raises(measure.MeasureError, match=message):
        density.histogram(np.array(codes))


# ---- Converted record -----------------------------------------------------------


def converted(volts, codes=None, comparisons=3):
    codes = quantised(volts) if codes is None else codes
    return [{"frame": frame, "vin_v": float(value), "code": int(code),
             "comparisons": comparisons + frame % 2, "miss": 0, "valid": 1}
            for frame, (value, code) in enumerate(zip(volts, codes))]


@pytest.fixture
def ramp(tmp_path):
    density.write_input(tmp_path / "ramp.txt", ["benches/model_density.py"])
    return record.read_record(tmp_path / "ramp.txt")


def test_ideal_conversion_of_the_ramp(ramp):
    values, per_code = density.judge(converted(ramp.volts), ramp)
    assert values["dnl_max_lsb"] == 0
    assert values["dnl_min_lsb"] == 0
    assert values["inl_max_lsb"] == 0
    assert values["inl_min_lsb"] == 0
    assert values["missing_codes"] == 0
    assert values["mean_comparisons"] == pytest.approx(3.5)
    assert values["miss_rate"] == 0
    assert per_code.splitlines()[2 + 600] == "600 16 0.0000 0.0000"


def test_missing_codes_are_counted(ramp):
    codes = quantised(ramp.volts)
    codes[codes == 100] = 101
    codes[codes == 900] = 899
    codes[codes == 901] = 899
    values, _ = density.judge(converted(ramp.volts, codes), ramp)
    assert values["missing_codes"] == 3
    assert values["dnl_min_lsb"] == pytest.approx(-1)
    assert values["dnl_max_lsb"] == pytest.approx(2)


def test_frame_not_converted_fails(ramp):
    rows = converted(ramp.volts)
    del rows[5000]
    with pytest.raises(measure.MeasureError, match="not converted"):
        density.judge(rows, ramp)


def test_frame_without_valid_fails(ramp):
    rows = converted(ramp.volts)
    rows[5000]["valid"] = 0
    with pytest.raises(measure.MeasureError, match="without VALID"):
        density.judge(rows, ramp)


# ---- Command line ---------------------------------------------------------------


def ideal_model(params, source, output, seed=1):
    volts = record.read_record(source).volts
    lines = [f"{frame} {value:.6f} {code} 3 0 1"
             for frame, (value, code) in enumerate(zip(volts, quantised(volts)))]
    Path(output).write_text("# frame vin_v code comparisons miss valid\n" + "\n".join(lines) + "\n")
    return "$finish called\n"


def garbling(model, line, text):
    def run(params, source, output, seed=1):
        log = model(params, source, output, seed)
        rows = Path(output).read_text().splitlines()
        rows[line] = text
        Path(output).write_text("\n".join(rows) + "\n")
        return log
    return run


def run(argv, capsys):
    status = density.main(["benches/model_density.py", *argv])
    return status, capsys.readouterr().out


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("* stand-in\n")
    return path


def test_command_line_prints_every_figure(tmp_path, capsys, monkeypatch, params):
    monkeypatch.setattr(density, "run_model", ideal_model)
    status, printed = run(["--params", str(params), "--out", str(tmp_path / "run")], capsys)
    assert status == 0
    values = dict(line.split(" = ") for line in printed.splitlines())
    assert list(values) == ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb",
                            "missing_codes", "mean_comparisons", "miss_rate"]
    assert float(values["dnl_max_lsb"]) == 0
    assert values["missing_codes"] == "0"
    assert float(values["mean_comparisons"]) == 3
    assert (tmp_path / "run" / "ramp.txt").is_file()
    assert len((tmp_path / "run" / "linearity.txt").read_text().splitlines()) == 2 + CODES


def test_command_line_missing_params_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(density, "run_model", ideal_model)
    status, printed = run(["--params", str(tmp_path / "absent.params"), "--out", str(tmp_path)],
                          capsys)
    assert status == 1
    assert printed == ""


def test_command_line_garbled_params_fail(tmp_path, capsys):
    # The real model: its testbench must refuse the file.
    garbled = tmp_path / "garbled.params"
    garbled.write_text("pb9 = 2007.04\nnot a parameter\n")
    status, printed = run(["--params", str(garbled), "--out", str(tmp_path / "run")], capsys)
    assert status == 1
    assert printed == ""


@pytest.mark.parametrize("line, text", [
    (5000, "4999 0.1 garbage 3 0 1"),
    (5000, "4999 0.1 600 3 0"),
    (200, "9999 0.1 600 3 0 1"),
])
def test_command_line_garbled_output_fails(tmp_path, capsys, monkeypatch, params, line, text):
    monkeypatch.setattr(density, "run_model", garbling(ideal_model, line, text))
    status, printed = run(["--params", str(params), "--out", str(tmp_path / "run")], capsys)
    assert status == 1
    assert printed == ""


def test_command_line_model_without_output_fails(tmp_path, capsys, monkeypatch, params):
    monkeypatch.setattr(density, "run_model", lambda *arguments: "$finish called\n")
    status, printed = run(["--params", str(params), "--out", str(tmp_path / "run")], capsys)
    assert status == 1
    assert printed == ""
