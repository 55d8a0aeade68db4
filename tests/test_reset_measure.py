# --------------------------------------------------------------------------
# test_reset_measure.py    Known-answer tests of the reset judge
# --------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import adc_measure as measure  # noqa: E402
import reset_measure  # noqa: E402
import stimulus  # noqa: E402

PERIOD = 1e-6
FRAME = 10 * PERIOD
LSB = 3.0 / 1024
VDD = 1.8
FALL = 10.25 * PERIOD
RISE = 13.5 * PERIOD
FIRST = 17 * PERIOD
CONVERSION = 4 * PERIOD
WAKE = [4 * PERIOD, 6 * PERIOD]
RESET_WAKE = [14 * PERIOD, 16 * PERIOD]


def volts(code):
    """Differential input in the middle of a code."""
    return (code - 511) * LSB


# ---- Synthetic records --------------------------------------------------------


def build(codes, inputs=None, fall=FALL, rise=RISE, delay=0.1 * PERIOD, strobes=(),
          tops=(), stop=None, reset_wakes=(RESET_WAKE,)):
    """A table and description: one interrupted sample, RST_N pulsed, then frames.

    RST_N is released at 3.5 us after power-on, TRACK wakes from 4 to 6 us,
    the interrupted sample falls at 7 us, RST_N falls and rises, TRACK wakes
    again from 14 to 16 us, and the frames after the pulse start at 17 us,
    10 us apart.
    Each converts for 4 us and strobes VALID for 1 us at its end. strobes
    adds stray VALID pulses of half a clock, and tops sets a top plate to a
    value at one instant.
    """
    inputs = inputs if inputs is not None else codes
    instants = [FIRST + index * FRAME for index in range(len(codes))]
    ends = [instant + CONVERSION for instant in instants]
    stop = stop if stop is not None else instants[-1] + FRAME
    wakes = [WAKE, *reset_wakes]
    edges = {3.5 * PERIOD, 7 * PERIOD, fall, rise, fall + delay, *instants, *ends,
             *(edge for wake in wakes for edge in wake),
             *(end + PERIOD for end in ends), *strobes,
             *(strobe + PERIOD / 2 for strobe in strobes)}
    grid = set(np.linspace(0, stop, 4001))
    for edge in edges:
        grid.update([edge - 1e-10, edge + 1e-10])
    grid.update(instant for _, instant, _ in tops)
    time = np.array(sorted(t for t in grid if 0 <= t <= stop))

    def inside(start, end):
        return (time > start) & (time < end)

    rst = np.full_like(time, VDD)
    rst[time < 3.5 * PERIOD] = 0.0
    rst[inside(fall, rise)] = 0.0

    track = np.ones_like(time)
    track[inside(7 * PERIOD, fall + delay)] = 0.0
    for start, end in wakes:
        track[inside(start, end)] = 0.0
    valid = np.zeros_like(time)
    bits = np.zeros((10, len(time)))
    vin = np.full_like(time, 1.5)
    for index, (instant, end) in enumerate(zip(instants, ends)):
        track[inside(instant, end)] = 0.0
        valid[inside(end, end + PERIOD)] = 1.0
        for bit in range(10):
            bits[9 - bit, time > end] = (codes[index] >> bit) & 1
        vin[time > instant - 0.4 * FRAME] = volts(inputs[index])
    for strobe in strobes:
        valid[inside(strobe, strobe + PERIOD / 2)] = 1.0

    table = {"time": time, "vin": vin, "v(o_track)": track, "v(o_valid)": valid,
             "v(xcore.vcm_on)": VDD * track, "v(rst)": rst,
             "v(xcore.topp)": np.full_like(time, 0.9), "v(xcore.topn)": np.full_like(time, 0.9),
             "i(vdd_src)": np.zeros_like(time), "i(vref_src)": np.zeros_like(time),
             "i(vcm_src)": np.zeros_like(time)}
    for row, name in enumerate(measure.CODE_BITS):
        table[name] = bits[row]
    for column, instant, value in tops:
        table[column][np.argmin(np.abs(time - instant))] = value

    description = {"period": PERIOD, "frame_clocks": 10, "first_sample": 7 * PERIOD,
                   "wake": WAKE, "frames": ["interrupted"] + ["after"] * len(codes),
                   "steps": [], "windows": {}, "lsb": LSB,
                   "reset": {"fall": FALL, "rise": RISE, "frame": 1, "sample": FIRST,
                             "wake": RESET_WAKE}}
    return table, description


def judge(*args, **kwargs):
    table, description = build(*args, **kwargs)
    return reset_measure.figures(table, description, VDD)[0]


def write_files(folder, table, description):
    names = list(table)
    data = folder / "adc.dat"
    with data.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([table[name] for name in names]))
    path = folder / "adc_reset.json"
    path.write_text(json.dumps(description))
    return data, path


# ---- Codes after the release ----------------------------------------------------


def test_exact_codes_give_zero_error():
    values = judge([260, 266, 262, 262])
    assert values["reset_samples"] == 4
    assert values["reset_code_error_lsb"] == 0
    assert values["reset_bin_error_lsb"] == 0.0


def test_code_one_lsb_off_reads_one():
    values = judge([260, 267, 262], inputs=[260, 266, 262])
    assert values["reset_code_error_lsb"] == 1
    assert values["reset_bin_error_lsb"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("codes", [[261, 268, 262], [262, 267, 262]])
def test_worst_code_error_in_either_order(codes):
    values = judge(codes, inputs=[260, 266, 262])
    assert values["reset_code_error_lsb"] == 2
    assert values["reset_bin_error_lsb"] == pytest.approx(1.5, abs=1e-3)


def test_input_is_read_at_the_sample_instant():
    records = reset_measure.figures(*build([100, 900]), VDD)[1]
    assert [entry["ideal"] for entry in records] == [100, 900]
    assert records[0]["instant"] == pytest.approx(FIRST, abs=1e-9)
    assert records[0]["comparisons"] == 4


# ---- Pulse and return to tracking -------------------------------------------------


def test_pulse_edges_found_in_order():
    table, description = build([260, 266])
    fall, rise = reset_measure.reset_edges(table, description, VDD)
    assert fall == pytest.approx(FALL, abs=1e-9)
    assert rise == pytest.approx(RISE, abs=1e-9)


def test_pulse_away_from_the_stimulus_fails():
    table, description = build([260, 266], fall=FALL + PERIOD)
    with pytest.raises(measure.MeasureError, match="fall"):
        reset_measure.figures(table, description, VDD)


def test_track_delay_is_printed_in_ns():
    assert judge([260, 266], delay=0.3 * PERIOD)["reset_track_delay_ns"] == pytest.approx(
        300, abs=0.1)


def test_track_late_by_more_than_a_clock_fails():
    with pytest.raises(measure.MeasureError, match="TRACK is not high"):
        judge([260, 266], delay=1.5 * PERIOD)


def test_pulse_while_tracking_fails():
    table, description = build([260, 266])
    table["v(o_track)"][(table["time"] > 7 * PERIOD) & (table["time"] < FALL + PERIOD)] = 1.0
    with pytest.raises(measure.MeasureError, match="interrupts no search"):
        reset_measure.figures(table, description, VDD)


# ---- VALID during reset ---------------------------------------------------------------


def test_no_stray_strobe_reads_zero():
    assert judge([260, 266])["reset_valid_strobes"] == 0


@pytest.mark.parametrize("strobe", [11.5 * PERIOD, 15.5 * PERIOD])
def test_stray_strobe_during_reset_or_before_the_first_code_counts(strobe):
    assert judge([260, 266], strobes=[strobe])["reset_valid_strobes"] == 1


def test_strobe_before_the_fall_is_not_counted():
    assert judge([260, 266], strobes=[8.5 * PERIOD])["reset_valid_strobes"] == 0


# ---- Top plates -------------------------------------------------------------------------


@pytest.mark.parametrize("low, high", [("v(xcore.topp)", "v(xcore.topn)"),
                                       ("v(xcore.topn)", "v(xcore.topp)")])
def test_top_plate_extremes_from_either_plate(low, high):
    values = judge([260, 266], tops=[(low, 12 * PERIOD, -0.05), (high, 15 * PERIOD, 1.7)])
    assert values["reset_top_min_v"] == pytest.approx(-0.05)
    assert values["reset_top_max_v"] == pytest.approx(1.7)


def test_top_plates_judged_from_the_fall_to_the_first_sample():
    values = judge([260, 266], tops=[("v(xcore.topp)", 9 * PERIOD, -0.5),
                                     ("v(xcore.topn)", 19 * PERIOD, 2.0)])
    assert values["reset_top_min_v"] == pytest.approx(0.9)
    assert values["reset_top_max_v"] == pytest.approx(0.9)


# ---- Records that cannot be judged --------------------------------------------------------


def test_missing_reset_column_fails(tmp_path, monkeypatch, capsys):
    table, description = build([260, 266])
    del table["v(rst)"]
    data, path = write_files(tmp_path, table, description)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert reset_measure.main(["reset_measure.py", "adc_reset", str(data), str(path)]) == 1
    assert "v(rst)" in capsys.readouterr().err


def test_no_pulse_fails():
    table, description = build([260, 266])
    table["v(rst)"][table["time"] > 3.5 * PERIOD] = VDD
    with pytest.raises(measure.MeasureError, match="never falls"):
        reset_measure.figures(table, description, VDD)


def test_pulse_never_released_fails():
    table, description = build([260, 266])
    table["v(rst)"][table["time"] > FALL] = 0.0
    with pytest.raises(measure.MeasureError, match="never released"):
        reset_measure.figures(table, description, VDD)


def test_no_sample_after_the_release_fails():
    table, description = build([260, 266])
    table["v(o_track)"][table["time"] > RESET_WAKE[1]] = 1.0
    with pytest.raises(measure.MeasureError, match="no sample after"):
        reset_measure.figures(table, description, VDD)


@pytest.mark.parametrize("reset_wakes", [(), ([14.5 * PERIOD, 16 * PERIOD],),
                                         (RESET_WAKE, [16.3 * PERIOD, 16.5 * PERIOD])])
def test_missing_moved_or_second_wake_after_the_release_fails(reset_wakes):
    table, description = build([260, 266], reset_wakes=reset_wakes)
    with pytest.raises(measure.MeasureError, match="wake"):
        reset_measure.figures(table, description, VDD)


def test_first_sample_on_the_wrong_edge_fails():
    table, description = build([260, 266])
    description["reset"]["sample"] = FIRST - PERIOD
    with pytest.raises(measure.MeasureError, match="stimulus expects"):
        reset_measure.figures(table, description, VDD)


@pytest.mark.parametrize("stop", [FIRST + FRAME + 2 * PERIOD, FIRST + FRAME - 2 * PERIOD])
def test_table_that_ends_early_fails(stop):
    with pytest.raises(measure.MeasureError):
        judge([260, 266], stop=stop)


def test_description_without_a_pulse_fails(tmp_path):
    description = build([260, 266])[1]
    del description["reset"]
    path = tmp_path / "adc_reset.json"
    path.write_text(json.dumps(description))
    with pytest.raises(measure.MeasureError, match="no RST_N pulse"):
        reset_measure.load_description(path)


def test_round_trip_through_a_file(tmp_path, monkeypatch, capsys):
    data, path = write_files(tmp_path, *build([260, 267], inputs=[260, 266]))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert reset_measure.main(["reset_measure.py", "adc_reset", str(data), str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reset_code_error_lsb"]) == 1
    assert float(printed["reset_samples"]) == 2
    assert float(printed["reset_valid_strobes"]) == 0
    assert (tmp_path / "reset_samples.csv").is_file()


def test_main_fails_without_supply_voltage(tmp_path, monkeypatch):
    data, path = write_files(tmp_path, *build([260, 266]))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert reset_measure.main(["reset_measure.py", "adc_reset", str(data), str(path)]) == 1


# ---- Reset record ---------------------------------------------------------------------------


def test_reset_record_pulse_between_edges():
    record = stimulus.reset_record()
    for name in ("fall", "rise"):
        phase = (record.reset[name] - record.first_edge) / record.period % 1
        assert 0.2 < phase < 0.8
    edges = np.arange(record.first_edge, record.reset["rise"], record.period)
    assert np.sum(edges > record.reset["fall"]) == stimulus.RESET_EDGES


def test_reset_record_wake_then_first_sample_on_the_eighth_edge_after_the_release():
    record = stimulus.reset_record()
    frame = record.reset["frame"]
    edges = (record.sample_time(frame) - record.reset["rise"]) / record.period + 0.5
    assert stimulus.START_WAIT == 8
    assert edges == pytest.approx(stimulus.START_WAIT)
    fall, rise = record.reset["wake"]
    assert (fall - record.reset["rise"]) / record.period == pytest.approx(0.5)
    assert (rise - fall) / record.period == pytest.approx(stimulus.WAKE_CLOCKS)
    assert len(record.frames) - frame >= 4
    assert record.sample_time(frame - 1) < record.reset["fall"]


def test_reset_record_steps_clear_of_the_sample_instants():
    record = stimulus.reset_record()
    instants = np.array([record.sample_time(index) for index in range(len(record.frames))])
    for step in record.steps:
        lead = instants - step["time"]
        assert not np.any((lead >= 0) & (lead < measure.GUARD_BEFORE))


def test_reset_record_writes_the_pulse_into_the_source():
    record = stimulus.reset_record()
    line = next(line for line in record.spice("test").splitlines()
                if line.startswith("vrst_src"))
    values = line.split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times)
    assert times[3] == pytest.approx(record.reset["fall"])
    assert times[5] == pytest.approx(record.reset["rise"])
    assert values[9] == "0" and values[-1] == "{vdd}"


def test_reset_record_input_rises_in_time_and_is_shorter_than_adc_fast():
    record = stimulus.reset_record()
    times = [time for time, _ in record.points]
    assert times == sorted(times)
    fast = stimulus.zero_crossing_record("fast", 10e3)
    assert record.stop_time() < fast.stop_time()
