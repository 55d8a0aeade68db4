# --------------------------------------------------------------------------
# test_model_measure.py    Known-answer tests of the model record judge
# --------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "signals"))

import model_measure as measure  # noqa: E402
import record  # noqa: E402

POINTS = 4096
CYCLES = 77


def tone(amplitude, cycles=CYCLES, points=POINTS):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def clean_noise(rms, cycles=CYCLES, points=POINTS, seed=3):
    """Noise of exactly the given power, with nothing at DC or in the signal bins."""
    spectrum = np.fft.fft(np.random.default_rng(seed).normal(size=points))
    spectrum[[0, cycles, points - cycles]] = 0
    noise = np.fft.ifft(spectrum).real
    return noise * rms / np.sqrt(np.mean(noise ** 2))


def quantised(volts):
    return np.clip(np.floor(volts / (3.0 / 1024) + 512), 0, 1023).astype(int)


# ---- SNDR -------------------------------------------------------------------


def test_ten_bit_quantised_sine_reads_62_db():
    codes = quantised(tone(1.5 * 511 / 512))
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_sine_at_minus_one_dbfs_reads_one_db_less():
    codes = quantised(tone(1.5 * 10 ** (-1 / 20)))
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def test_sine_with_known_noise():
    # 100 codes of amplitude over 2 codes rms: 10 log10(5000 / 4) = 30.97 dB
    codes = 512 + tone(100) + clean_noise(2.0)
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(10 * math.log10(5000 / 4), abs=0.1)


def test_twice_the_noise_power_costs_3_db():
    first = measure.sndr_db(512 + tone(100) + clean_noise(2.0), CYCLES)
    second = measure.sndr_db(512 + tone(100) + clean_noise(2.0 * math.sqrt(2)), CYCLES)
    assert first - second == pytest.approx(10 * math.log10(2), abs=0.01)


def test_twice_the_amplitude_gains_6_db():
    first = measure.sndr_db(512 + tone(100) + clean_noise(2.0), CYCLES)
    second = measure.sndr_db(512 + tone(200) + clean_noise(2.0), CYCLES)
    assert second - first == pytest.approx(20 * math.log10(2), abs=0.01)


def test_third_harmonic_counts_as_distortion():
    codes = 512 + tone(300) + tone(3, cycles=3 * CYCLES)
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_weaker_tone_than_noise_reads_negative():
    codes = 512 + tone(1) + clean_noise(10.0)
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(10 * math.log10(0.5 / 100), abs=0.1)


def test_signal_bin_is_not_a_neighbour():
    codes = 512 + tone(300) + tone(30, cycles=CYCLES + 1)
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(20.0, abs=0.01)
    assert measure.sndr_db(codes, CYCLES + 1) == pytest.approx(-20.0, abs=0.01)
    assert measure.sndr_db(codes, CYCLES - 1) < -100


def test_mirror_bin_is_signal_not_noise():
    # Half of a real sine's power sits in the mirror bin: counted as noise,
    # it would bring this record to 0 dB.
    codes = 512 + tone(300) + tone(3, cycles=5)
    assert measure.sndr_db(codes, CYCLES) == pytest.approx(40.0, abs=0.01)


def test_dc_is_left_out():
    low = measure.sndr_db(100 + tone(300) + tone(3, cycles=5), CYCLES)
    high = measure.sndr_db(900 + tone(300) + tone(3, cycles=5), CYCLES)
    assert low == pytest.approx(high, abs=1e-6)


@pytest.mark.parametrize("cycles", [0, -3, POINTS // 2, POINTS - CYCLES, 77.5])
def test_cycles_outside_the_first_half_fail(cycles):
    with pytest.raises(measure.MeasureError, match="signal bin"):
        measure.sndr_db(512 + tone(100) + clean_noise(2.0), cycles)


def test_noise_free_record_fails():
    codes = np.tile([512, 513, 512, 511], POINTS // 4)
    with pytest.raises(measure.MeasureError, match="no noise"):
        measure.sndr_db(codes, POINTS // 4)


def test_record_without_the_tone_fails():
    with pytest.raises(measure.MeasureError, match="no signal"):
        measure.sndr_db(np.full(POINTS, 512.0), CYCLES)


def test_non_finite_code_fails():
    codes = 512 + tone(100)
    codes[10] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        measure.sndr_db(codes, CYCLES)


# ---- Comparisons ----------------------------------------------------------------


def rows(comparisons, misses):
    return [{"frame": frame, "vin_v": 0.0, "code": 512, "comparisons": count, "miss": miss,
             "valid": 1} for frame, (count, miss) in enumerate(zip(comparisons, misses))]


def test_comparison_statistics():
    values = measure.comparison_stats(rows([3, 12, 4, 5], [0, 1, 0, 0]))
    assert values["samples"] == 4
    assert values["mean_comparisons"] == pytest.approx(6.0)
    assert values["miss_rate"] == pytest.approx(0.25)
    assert values["max_comparisons"] == 12


def test_comparison_statistics_in_either_order():
    for comparisons, misses in (([3, 14, 2], [0, 1, 0]), ([2, 3, 14], [0, 0, 1]),
                                ([14, 2, 3], [1, 0, 0])):
        values = measure.comparison_stats(rows(comparisons, misses))
        assert values["max_comparisons"] == 14
        assert values["mean_comparisons"] == pytest.approx(19 / 3)
        assert values["miss_rate"] == pytest.approx(1 / 3)


def test_no_rows_fail():
    with pytest.raises(measure.MeasureError):
        measure.comparison_stats([])


# ---- Output record --------------------------------------------------------------


def write_output(path, table, comment="# frame vin_v code comparisons miss valid"):
    lines = [comment] + [" ".join(str(value) for value in line) for line in table]
    path.write_text("\n".join(lines) + "\n")
    return path


GOOD = [(0, -0.75, 256, 10, 0, 1), (1, 0.0015, 512, 4, 0, 1), (2, 0.7, 750, 13, 1, 1)]


def test_output_record_round_trip(tmp_path):
    loaded = measure.load_output(write_output(tmp_path / "out.txt", GOOD))
    assert [row["code"] for row in loaded] == [256, 512, 750]
    assert [row["miss"] for row in loaded] == [0, 0, 1]
    assert loaded[1]["vin_v"] == pytest.approx(0.0015)


def test_missing_output_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no output record"):
        measure.load_output(tmp_path / "absent.txt")


@pytest.mark.parametrize("line, message", [
    ((3, 0.1, 600, 5, 0), "columns"),
    ((3, "garbage", 600, 5, 0, 1), "garbage"),
    ((3, 0.1, 600.5, 5, 0, 1), "600.5"),
    ((3, 0.1, 1024, 5, 0, 1), "outside"),
    ((3, 0.1, -1, 5, 0, 1), "outside"),
    ((3, 0.1, 600, 0, 0, 1), "comparisons"),
    ((3, 0.1, 600, 5, 2, 1), "miss"),
    ((3, 0.1, 600, 5, 0, 7), "valid"),
    ((3, "nan", 600, 5, 0, 1), "input"),
    ((2, 0.1, 600, 5, 0, 1), "out of order"),
    ((1, 0.1, 600, 5, 0, 1), "out of order"),
])
def test_garbled_output_line_fails(tmp_path, line, message):
    path = write_output(tmp_path / "out.txt", GOOD + [line])
    with pytest.raises(measure.MeasureError, match=message):
        measure.load_output(path)


def test_output_record_without_frames_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no converted frames"):
        measure.load_output(write_output(tmp_path / "out.txt", []))


# ---- Command line ---------------------------------------------------------------


def sine_case(folder, volts, cycles=CYCLES):
    keys = {"cycles": cycles} if cycles is not None else {}
    record.write_record(folder / "in.txt", volts, "fast", "test", keys=keys)
    codes = quantised(np.round(volts, 4))
    table = [(frame, f"{value:.4f}", code, 7 if frame % 4 else 15, int(frame % 4 == 0), 1)
             for frame, (value, code) in enumerate(zip(volts, codes))]
    return write_output(folder / "out.txt", table), folder / "in.txt"


def run(argv, capsys):
    status = measure.main(["model_measure.py", *argv])
    return status, capsys.readouterr().out


def test_command_line_prints_every_figure(tmp_path, capsys):
    output, source = sine_case(tmp_path, tone(1.5 * 10 ** (-1 / 20)))
    status, printed = run([str(output), str(source)], capsys)
    assert status == 0
    values = dict(line.split(" = ") for line in printed.splitlines())
    assert int(values["samples"]) == POINTS
    assert float(values["mean_comparisons"]) == pytest.approx(9.0)
    assert int(values["max_comparisons"]) == 15
    assert float(values["miss_rate"]) == pytest.approx(0.25)
    assert float(values["sndr_db"]) == pytest.approx(61.0, abs=0.3)


def test_command_line_prefix(tmp_path, capsys):
    output, source = sine_case(tmp_path, tone(1.0), cycles=None)
    status, printed = run(["--prefix", "ecg", str(output), str(source)], capsys)
    assert status == 0
    assert "ecg_mean_comparisons = 9" in printed
    assert "sndr" not in printed


def test_command_line_missing_output_fails(tmp_path, capsys):
    _, source = sine_case(tmp_path, tone(1.0))
    status, printed = run([str(tmp_path / "absent.txt"), str(source)], capsys)
    assert status == 1
    assert printed == ""


def test_command_line_missing_input_fails(tmp_path, capsys):
    output, _ = sine_case(tmp_path, tone(1.0))
    status, printed = run([str(output), str(tmp_path / "absent.txt")], capsys)
    assert status == 1
    assert printed == ""


def test_command_line_garbled_output_fails(tmp_path, capsys):
    output, source = sine_case(tmp_path, tone(1.0))
    text = output.read_text().splitlines()
    text[100] = "99 0.1 garbage 5 0 1"
    output.write_text("\n".join(text) + "\n")
    status, printed = run([str(output), str(source)], capsys)
    assert status == 1
    assert printed == ""


@pytest.mark.parametrize("drop", [0, 2000, POINTS - 1])
def test_command_line_missing_frame_fails(tmp_path, capsys, drop):
    output, source = sine_case(tmp_path, tone(1.0))
    text = output.read_text().splitlines()
    del text[1 + drop]
    output.write_text("\n".join(text) + "\n")
    status, printed = run([str(output), str(source)], capsys)
    assert status == 1
    assert printed == ""


def test_command_line_frame_without_valid_fails(tmp_path, capsys):
    output, source = sine_case(tmp_path, tone(1.0))
    text = output.read_text().splitlines()
    text[30] = text[30][:-1] + "0"
    output.write_text("\n".join(text) + "\n")
    status, printed = run([str(output), str(source)], capsys)
    assert status == 1
    assert printed == ""


def test_command_line_garbled_cycles_fails(tmp_path, capsys):
    output, source = sine_case(tmp_path, tone(1.0), cycles="seventy")
    status, printed = run([str(output), str(source)], capsys)
    assert status == 1
    assert printed == ""
