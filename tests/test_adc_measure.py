# --------------------------------------------------------------------------
# test_adc_measure.py    Known-answer tests of the record judge
# --------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "signals"):
    sys.path.insert(0, str(ROOT / folder))

import adc_measure as measure  # noqa: E402
import stimulus  # noqa: E402
from record import read_record  # noqa: E402

PERIOD = 1e-6
LSB = 3.0 / 1024
SUPPLIES = {"i(vdd_src)": 1.8, "i(vref_src)": 1.5, "i(vcm_src)": 0.9}


# ---- Synthetic records --------------------------------------------------------


APERTURE = 2e-9
WAKE = [0.25e-6, 0.45e-6]


def build(frames, vin=lambda t: 0.0, currents=(0.0, 0.0, 0.0), tops=(0.9, 0.9), steps=(),
          wakes=(WAKE,)):
    """A table and description for frames of (comparisons, code).

    TRACK's wake pulse lies before the first frame. Frame k starts at
    (1 + 10 k) us, its vcm switches open 2 ns later, it converts for its
    comparisons and strobes valid at the end of the conversion.
    """
    edges = {edge for wake in wakes for edge in wake}
    marks = []
    for index, (count, code) in enumerate(frames):
        start = (1 + 10 * index) * PERIOD
        end = start + count * PERIOD
        marks.append((start, end, code))
        edges.update([start, start + APERTURE, end, end + PERIOD])
    stop = (1 + 10 * len(frames)) * PERIOD
    grid = set(np.linspace(0, stop, 2001))
    for edge in edges:
        grid.update([edge - 1e-10, edge + 1e-10])
    time = np.array(sorted(t for t in grid if 0 <= t <= stop))

    track = np.ones_like(time)
    vcm_on = np.full_like(time, 1.8)
    valid = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    for start, end in wakes:
        track[(time > start) & (time < end)] = 0.0
        vcm_on[(time > start + APERTURE) & (time < end)] = 0.0
    for start, end, code in marks:
        track[(time > start) & (time < end)] = 0.0
        vcm_on[(time > start + APERTURE) & (time < end)] = 0.0
        strobe = (time > end) & (time < end + PERIOD)
        valid[strobe] = 1.0
        for bit in range(10):
            bits[9 - bit, time > end] = (code >> bit) & 1

    table = {"time": time, "vin": np.array([vin(t) for t in time]),
             "v(o_track)": track, "v(o_valid)": valid, "v(xcore.vcm_on)": vcm_on,
             "v(xcore.topp)": np.full_like(time, tops[0]),
             "v(xcore.topn)": np.full_like(time, tops[1]),
             "i(vdd_src)": np.full_like(time, currents[0]),
             "i(vref_src)": np.full_like(time, currents[1]),
             "i(vcm_src)": np.full_like(time, currents[2])}
    for row, name in enumerate(measure.CODE_BITS):
        table[name] = bits[row]

    description = {"period": PERIOD, "frame_clocks": 10, "first_sample": 1 * PERIOD,
                   "wake": WAKE, "frames": ["test"] * len(frames), "steps": list(steps),
                   "windows": {}, "lsb": LSB}
    return table, description


def volts(code):
    """Differential input in the middle of a code."""
    return (code - 511.5 + 0.5) * LSB


def run_main(folder, monkeypatch, table, description):
    """The judge's exit status on a record written to files, at 1.8 V."""
    data = folder / "adc.dat"
    write(data, table)
    stimulus = folder / "record.json"
    stimulus.write_text(measure.json.dumps(description))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.5")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    return measure.main(["adc_measure.py", "test", str(data), str(stimulus)])


def write(path, table):
    names = measure.COLUMNS
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


# ---- Known answers ----------------------------------------------------------


def test_ideal_code_thresholds():
    assert measure.ideal_code(0.0, LSB) == 511
    assert measure.ideal_code(0.6 * LSB, LSB) == 512
    assert measure.ideal_code(0.1, LSB) == 545
    assert measure.ideal_code(-0.1, LSB) == 477
    assert measure.ideal_code(1.6, LSB) == 1023
    assert measure.ideal_code(-1.6, LSB) == 0


def test_exact_codes_give_zero_error():
    table, description = build([(8, 600), (3, 600)], vin=lambda t: volts(600))
    values, record = measure.figures(table, description, SUPPLIES)
    assert values["code_error_lsb"] == 0
    assert values["max_comparisons"] == 8
    assert values["mean_comparisons"] == pytest.approx(5.5)
    assert [entry["comparisons"] for entry in record] == [8, 3]


def test_error_of_two_codes_reads_two():
    table, description = build([(4, 602)], vin=lambda t: volts(600))
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["code_error_lsb"] == 2


def test_worst_error_in_either_order():
    first, description = build([(4, 603), (4, 601)], vin=lambda t: volts(600))
    second, _ = build([(4, 601), (4, 603)], vin=lambda t: volts(600))
    assert measure.figures(first, description, SUPPLIES)[0]["code_error_lsb"] == 3
    assert measure.figures(second, description, SUPPLIES)[0]["code_error_lsb"] == 3


def test_most_comparisons_in_either_order():
    first, description = build([(5, 600), (9, 600)], vin=lambda t: volts(600))
    second, _ = build([(9, 600), (5, 600)], vin=lambda t: volts(600))
    assert measure.figures(first, description, SUPPLIES)[0]["max_comparisons"] == 9
    assert measure.figures(second, description, SUPPLIES)[0]["max_comparisons"] == 9


def test_input_taken_at_the_falling_track_edge():
    # The input sits at code 600 through the TRACK edge, at 700 from 1 ns
    # after it (the opening kick), and at 800 from 2 us on.
    def vin(t):
        if t < 1e-6 + APERTURE / 2:
            return volts(600)
        return volts(700) if t < 3e-6 else volts(800)

    table, description = build([(5, 600)], vin=vin)
    values, record = measure.figures(table, description, SUPPLIES)
    assert record[0]["ideal"] == 600
    assert values["code_error_lsb"] == 0
    assert values["aperture_ns"] == pytest.approx(2.0, rel=1e-3)


def test_wake_is_not_a_sample():
    records = measure.figures(*build([(8, 600), (3, 600)], vin=lambda t: volts(600)),
                              SUPPLIES)[1]
    assert records[0]["instant"] == pytest.approx(1e-6, abs=1e-9)
    assert len(records) == 2


@pytest.mark.parametrize("wakes", [(), ([0.6e-6, 0.8e-6],), (WAKE, [0.6e-6, 0.7e-6])])
def test_missing_moved_or_second_wake_fails(wakes):
    table, description = build([(8, 600), (3, 600)], vin=lambda t: volts(600), wakes=wakes)
    with pytest.raises(measure.MeasureError, match="wake"):
        measure.figures(table, description, SUPPLIES)


def test_description_without_the_wake_fails(tmp_path):
    description = build([(8, 600)])[1]
    del description["wake"]
    path = tmp_path / "record.json"
    path.write_text(measure.json.dumps(description))
    with pytest.raises(measure.MeasureError, match="wake"):
        measure.load_description(path)


def test_vcm_switch_that_never_opens_fails():
    table, description = build([(5, 600)], vin=lambda t: volts(600))
    table["v(xcore.vcm_on)"][:] = 1.8
    with pytest.raises(measure.MeasureError, match="opened 0 times"):
        measure.figures(table, description, SUPPLIES)


def test_negative_input_is_not_mirrored():
    table, description = build([(5, 300)], vin=lambda t: volts(300))
    values, record = measure.figures(table, description, SUPPLIES)
    assert record[0]["vin"] < 0
    assert values["code_error_lsb"] == 0


def test_top_plate_extremes_in_either_side():
    table, description = build([(5, 600)], vin=lambda t: volts(600), tops=(0.2, 1.7))
    values, _ = measure.figures(table, description, SUPPLIES)
    assert (values["top_min_v"], values["top_max_v"]) == (0.2, 1.7)
    table, description = build([(5, 600)], vin=lambda t: volts(600), tops=(1.7, 0.2))
    values, _ = measure.figures(table, description, SUPPLIES)
    assert (values["top_min_v"], values["top_max_v"]) == (0.2, 1.7)


def test_top_plates_judged_from_the_first_sample():
    table, description = build([(5, 600)], vin=lambda t: volts(600))
    early = table["time"] < 0.5e-6
    table["v(xcore.topp)"][early] = -0.5
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["top_min_v"] == 0.9
    table["v(xcore.topp)"][table["time"] > 3e-6] = -0.2
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["top_min_v"] == -0.2


# ---- Bin error ------------------------------------------------------------------


def threshold(code):
    """Differential input at the lower edge of a code's bin."""
    return (code - 511.5) * LSB


def test_input_just_past_a_threshold_reads_a_small_bin_error():
    # 0.02 LSB above the threshold of 222, returned as 221
    table, description = build([(5, 221)], vin=lambda t: threshold(222) + 0.02 * LSB)
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["code_error_lsb"] == 1
    assert values["bin_error_lsb"] == pytest.approx(0.02, abs=1e-6)


def test_bin_error_is_zero_inside_the_bin():
    for offset in (0.01, 0.5, 0.99):
        error = measure.bin_error(threshold(600) + offset * LSB, 600, LSB)
        assert error == 0.0


def test_bin_error_on_either_side_of_the_bin():
    # 0.25 LSB below the bin of 600, and 0.75 LSB above the bin of 598
    voltage = threshold(600) - 0.25 * LSB
    assert measure.bin_error(voltage, 600, LSB) == pytest.approx(0.25, abs=1e-9)
    assert measure.bin_error(voltage, 598, LSB) == pytest.approx(0.75, abs=1e-9)
    assert measure.bin_error(voltage, 599, LSB) == 0.0


def test_bin_error_scales_with_the_lsb():
    # 0.9 LSB above mid-scale is 0.4 LSB past the bin of 511, but inside it
    # when the LSB is twice as large
    assert measure.bin_error(0.9 * LSB, 511, LSB) == pytest.approx(0.4, abs=1e-9)
    assert measure.bin_error(0.9 * LSB, 511, 2 * LSB) == 0.0


def test_end_bins_reach_past_the_rails():
    assert measure.bin_error(-1.6, 0, LSB) == 0.0
    assert measure.bin_error(1.6, 1023, LSB) == 0.0
    assert measure.bin_error(-1.6, 1023, LSB) == pytest.approx((1.6 / LSB) + 511.5, rel=1e-9)
    assert measure.bin_error(1.6, 0, LSB) == pytest.approx((1.6 / LSB) + 510.5, rel=1e-9)


def test_worst_bin_error_in_either_order():
    # 0.2 LSB past the bin of 600 in one frame and 0.7 LSB in the other
    def record(first, second):
        level = (threshold(601) + first * LSB, threshold(601) + second * LSB)
        return build([(4, 600), (4, 600)], vin=lambda t: level[0] if t < 6e-6 else level[1])

    for first, second in ((0.2, 0.7), (0.7, 0.2)):
        table, description = record(first, second)
        values, _ = measure.figures(table, description, SUPPLIES)
        assert values["bin_error_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_code_outside_the_range_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.bin_error(0.0, 1024, LSB)


def test_garbled_input_voltage_fails(tmp_path, monkeypatch, capsys):
    table, description = build([(7, 600)], vin=lambda t: volts(600))
    table["vin"][len(table["vin"]) // 2] = np.nan
    assert run_main(tmp_path, monkeypatch, table, description) == 1
    assert "bin_error_lsb" not in capsys.readouterr().out


# ---- Offset fit -----------------------------------------------------------------


def shifted_record(offset, positions):
    """Samples whose codes are those of vin - offset, both in LSB."""
    return [{"vin": position * LSB,
             "code": measure.ideal_code((position - offset) * LSB, LSB)}
            for position in positions]


POSITIONS = [-300.2, -40.7, -3.1, 0.35, 12.9, 87.45, 250.05, 410.8]


def test_offset_of_codes_that_read_low_is_positive():
    offset, worst = measure.offset_fit(shifted_record(2.3, POSITIONS), LSB)
    assert 1.8 <= offset <= 2.8
    assert worst == 0.0


def test_offset_of_codes_that_read_high_is_negative():
    offset, worst = measure.offset_fit(shifted_record(-4.6, POSITIONS), LSB)
    assert -5.1 <= offset <= -4.1
    assert worst == 0.0


def test_offset_is_in_lsb_not_volts():
    record = shifted_record(2.3, POSITIONS)
    assert measure.offset_fit(record, LSB)[0] > 1.5
    assert measure.offset_fit(record, 2 * LSB)[0] < 1.5


def test_inconsistent_samples_split_the_error():
    # Two samples of code 600: one 0.3 LSB above its bin, one at its bottom
    # edge, so the best offset leaves 0.15 LSB on each.
    record = [{"vin": threshold(601) * 1.0 + 0.3 * LSB, "code": 600},
              {"vin": threshold(600), "code": 600}]
    for order in (record, record[::-1]):
        offset, worst = measure.offset_fit(order, LSB)
        assert worst == pytest.approx(0.15, abs=1e-9)
        assert offset == pytest.approx(0.15, abs=1e-9)


def test_end_codes_alone_cannot_bound_the_offset():
    record = [{"vin": 1.6, "code": 1023}, {"vin": 1.55, "code": 1023}]
    with pytest.raises(measure.MeasureError, match="offset"):
        measure.offset_fit(record, LSB)


def test_end_codes_bound_one_side():
    record = shifted_record(1.5, POSITIONS) + [{"vin": -1.6, "code": 0},
                                              {"vin": 1.6, "code": 1023}]
    offset, worst = measure.offset_fit(record, LSB)
    assert 1.0 <= offset <= 2.0
    assert worst == 0.0


# ---- Power and current --------------------------------------------------------


def test_power_counts_every_supply_with_its_sign():
    # 1 mA from VDD, 2 uA from VREF, and VCM takes back 1 uA.
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-1e-3, -2e-6, 1e-6))
    description["windows"]["power"] = [0, 2]
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["power_uw"] == pytest.approx(1800 + 3 - 0.9, rel=1e-6)


def test_power_split_by_supply():
    # 1 uA from VDD, 3 uA from VREF and 0.5 uA from VCM inside the window,
    # and 1 mA from VREF after it, which must not count.
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-1e-6, -3e-6, -0.5e-6))
    table["i(vref_src)"][table["time"] > 22e-6] = -1e-3
    description["windows"]["power"] = [0, 2]
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["power_vdd_uw"] == pytest.approx(1.8, rel=1e-6)
    assert values["power_vref_uw"] == pytest.approx(4.5, rel=1e-6)
    assert values["power_vcm_uw"] == pytest.approx(0.45, rel=1e-6)
    assert values["power_uw"] == pytest.approx(6.75, rel=1e-6)


def test_power_split_adds_up_to_the_total():
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-2e-6, -1e-7, 4e-7))
    table["i(vdd_src)"] = -2e-6 * (1 + np.sin(table["time"] * 1e6))
    description["windows"]["power"] = [1, 2]
    values, _ = measure.figures(table, description, SUPPLIES)
    split = values["power_vdd_uw"] + values["power_vref_uw"] + values["power_vcm_uw"]
    assert split == pytest.approx(values["power_uw"], rel=1e-9)
    assert values["power_vcm_uw"] == pytest.approx(-0.36, rel=1e-6)


def test_power_split_is_printed(tmp_path, monkeypatch, capsys):
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-1e-6, -3e-6, -0.5e-6))
    description["windows"]["power"] = [0, 2]
    assert run_main(tmp_path, monkeypatch, table, description) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["power_uw"]) == pytest.approx(6.75, rel=1e-5)
    assert float(printed["power_vdd_uw"]) == pytest.approx(1.8, rel=1e-5)
    assert float(printed["power_vref_uw"]) == pytest.approx(4.5, rel=1e-5)
    assert float(printed["power_vcm_uw"]) == pytest.approx(0.45, rel=1e-5)


def test_power_window_ending_on_the_last_frame_fails():
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-1e-6, -3e-6, -0.5e-6))
    description["windows"]["power"] = [1, 3]
    with pytest.raises(measure.MeasureError, match="needs frame 3"):
        measure.figures(table, description, SUPPLIES)


def test_power_window_error_prints_no_power(tmp_path, monkeypatch, capsys):
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-1e-6, -3e-6, -0.5e-6))
    description["windows"]["power"] = [0, 3]
    assert run_main(tmp_path, monkeypatch, table, description) == 1
    printed = capsys.readouterr()
    assert "power" not in printed.out
    assert "power window [0, 3)" in printed.err


def test_empty_or_garbled_window_fails():
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600))
    description["windows"]["power"] = [2, 2]
    with pytest.raises(measure.MeasureError, match="holds no frame"):
        measure.figures(table, description, SUPPLIES)
    description["windows"]["power"] = [0]
    with pytest.raises(measure.MeasureError, match="not"):
        measure.figures(table, description, SUPPLIES)


def test_idle_window_ending_on_the_last_frame_fails():
    table, description = build([(5, 600)] * 2, vin=lambda t: volts(600))
    description["windows"]["idle"] = [1, 2]
    with pytest.raises(measure.MeasureError, match="needs frame 2"):
        measure.figures(table, description, SUPPLIES)


def test_idle_current_adds_magnitudes():
    table, description = build([(5, 600)] * 3, vin=lambda t: volts(600),
                               currents=(-1e-7, -2e-8, 3e-8))
    description["windows"]["idle"] = [0, 1]
    values, _ = measure.figures(table, description, SUPPLIES)
    assert values["current_ua"] == pytest.approx(0.15, rel=1e-6)


# ---- Step placement -----------------------------------------------------------


def test_step_just_before_a_sample_is_refused():
    table, description = build([(5, 600)] * 2, vin=lambda t: volts(600),
                               steps=[{"time": 11e-6 - 30e-9, "after_sample": False}])
    with pytest.raises(measure.MeasureError, match="before a sample"):
        measure.figures(table, description, SUPPLIES)


def test_handover_step_must_follow_a_sample():
    table, description = build([(5, 600)] * 2, vin=lambda t: volts(600),
                               steps=[{"time": 11e-6 + 10e-9, "after_sample": True}])
    measure.figures(table, description, SUPPLIES)
    description["steps"] = [{"time": 11e-6 + 500e-9, "after_sample": True}]
    with pytest.raises(measure.MeasureError, match="follows no sample"):
        measure.figures(table, description, SUPPLIES)


# ---- Broken input -------------------------------------------------------------


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no data file"):
        measure.load_table(tmp_path / "absent.dat")


def test_garbled_row_fails(tmp_path):
    table, _ = build([(5, 600)], vin=lambda t: volts(600))
    path = tmp_path / "adc.dat"
    write(path, table)
    with path.open("a") as handle:
        handle.write("1e-3 garbage\n")
    with pytest.raises(measure.MeasureError):
        measure.load_table(path)


def test_missing_column_fails(tmp_path):
    table, _ = build([(5, 600)], vin=lambda t: volts(600))
    path = tmp_path / "adc.dat"
    write(path, table)
    text = path.read_text().replace("v(o_valid)", "v(o_other)", 1)
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="missing columns"):
        measure.load_table(path)


def test_missing_strobe_fails():
    table, description = build([(5, 600)] * 2, vin=lambda t: volts(600))
    table["v(o_valid)"][:] = 0.0
    with pytest.raises(measure.MeasureError, match="strobes"):
        measure.figures(table, description, SUPPLIES)


def test_round_trip_through_a_file(tmp_path, monkeypatch, capsys):
    table, description = build([(7, 600)], vin=lambda t: volts(601))
    assert run_main(tmp_path, monkeypatch, table, description) == 0
    printed = capsys.readouterr().out
    assert "code_error_lsb = 1" in printed
    assert "bin_error_lsb = 0" in printed
    assert "max_comparisons = 7" in printed


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.5")
    monkeypatch.setenv("SIGNOFF_VCM", "0.9")
    stimulus = tmp_path / "record.json"
    stimulus.write_text("{}")
    assert measure.main(["adc_measure.py", "test", str(tmp_path / "none.dat"),
                         str(stimulus)]) == 1


def test_main_fails_without_supply_voltage(tmp_path, monkeypatch):
    table, description = build([(7, 600)], vin=lambda t: volts(600))
    data = tmp_path / "adc.dat"
    write(data, table)
    stimulus = tmp_path / "record.json"
    stimulus.write_text(measure.json.dumps(description))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert measure.main(["adc_measure.py", "test", str(data), str(stimulus)]) == 1


# ---- ECG record -----------------------------------------------------------------


def test_ecg_record_carries_its_own_samples_at_the_instants():
    # Neighbouring samples lie about 1.8 mV apart, so a frame off by one fails.
    record = stimulus.ecg_record()
    times, values = zip(*record.points)
    samples = read_record(stimulus.ECG_CASE).volts[stimulus.ECG_FIRST:]
    for frame in range(len(record.frames)):
        instant = record.sample_time(frame)
        assert np.interp(instant, times, values) == pytest.approx(samples[frame], abs=0.5e-4)


def test_ecg_record_window():
    record = stimulus.ecg_record()
    first, last = record.windows["power"]
    assert last - first >= 16
    assert 0 < first and last < len(record.frames)
    assert record.frames.count("ecg") == last - first
    assert set(record.frames[first:last]) == {"ecg"}
    assert not record.steps


def test_ecg_record_is_the_steep_stretch():
    record = stimulus.ecg_record()
    first, last = record.windows["power"]
    samples = read_record(stimulus.ECG_CASE).volts[stimulus.ECG_FIRST:]
    slope = np.abs(np.diff(samples[first:last + 1])) / stimulus.LSB
    assert slope.mean() > 0.55


# ---- Power-up record --------------------------------------------------------------


def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_powerup_record_ramps_every_supply_from_zero():
    record = stimulus.powerup_record()
    text = record.spice("test")
    for name, value in (("vdd_src", "{vdd}"), ("vref_src", "{vref}"), ("vcm_src", "{vcm}")):
        values = source_line(text, name).split("pwl(")[1].rstrip(")").split()
        assert values[:2] == ["0", "0"]
        assert float(values[2]) == pytest.approx(1e-6)
        assert values[3] == value
    assert source_line(text, ".tran").endswith(" uic")


def test_powerup_record_releases_after_the_ramp_and_wakes_on_the_next_edge():
    record = stimulus.powerup_record()
    assert record.ramp < record.release < record.ramp + 3 * record.period
    fall, rise = record.wake
    assert (fall - record.release) / record.period == pytest.approx(0.5)
    assert (rise - fall) / record.period == pytest.approx(stimulus.WAKE_CLOCKS)
    assert (record.first_sample - record.release) / record.period == pytest.approx(
        stimulus.START_WAIT - 0.5)
    assert set(record.frames) == {"powerup"} and len(record.frames) >= 3
    assert not record.steps


def test_other_records_hold_the_supplies_from_the_operating_point():
    text = stimulus.function_record().spice("test")
    assert source_line(text, "vdd_src").split()[-1] == "{vdd}"
    assert source_line(text, "vcm_src").split()[-1] == "{vcm}"
    assert not source_line(text, ".tran").endswith("uic")


def test_release_before_the_ramp_ends_is_refused():
    with pytest.raises(ValueError, match="released after"):
        stimulus.Record("fast", reset_edges=3, ramp=1e-6)
