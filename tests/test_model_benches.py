# --------------------------------------------------------------------------
# test_model_benches.py    Known-answer tests of the model benches' judges
# --------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for folder in ("benches", "model", "signals"):
    sys.path.insert(0, str(ROOT / folder))

import adc_record  # noqa: E402
import model_measure  # noqa: E402
import model_sine  # noqa: E402
import record  # noqa: E402

LSB = 3.0 / 1024


# ---- Agreement -----------------------------------------------------------------


def transistor_record(codes, label="crossing"):
    return [{"frame": frame, "label": label, "code": code} for frame, code in enumerate(codes)]


def test_agreement_reads_the_largest_difference():
    record = transistor_record([500, 510, 520])
    assert adc_record.code_difference(record, {0: 500, 1: 513, 2: 519}) == 3


def test_agreement_either_sign_and_order():
    record = transistor_record([500, 510])
    assert adc_record.code_difference(record, {0: 498, 1: 511}) == 2
    assert adc_record.code_difference(record, {0: 501, 1: 508}) == 2


def test_agreement_ignores_frames_of_other_labels():
    record = transistor_record([500, 510]) + [{"frame": 2, "label": "step", "code": 0}]
    assert adc_record.code_difference(record, {0: 500, 1: 510, 2: 1023}) == 0


def test_agreement_fails_without_the_model_frame():
    with pytest.raises(adc_record.AgreementError):
        adc_record.code_difference(transistor_record([500, 510]), {0: 500})


def test_agreement_fails_without_compared_frames():
    with pytest.raises(adc_record.AgreementError):
        adc_record.code_difference(transistor_record([500], label="step"), {0: 500})


# ---- Step and burst codes ------------------------------------------------------


def rows(volts, codes):
    return [{"frame": frame, "vin_v": volt, "code": code}
            for frame, (volt, code) in enumerate(zip(volts, codes))]


def test_ideal_codes_at_the_thresholds():
    # code D spans (D - 511.5) to (D - 510.5) LSB
    volts = np.array([-1.6, -511.6 * LSB, -510.4 * LSB, -0.6 * LSB, -0.4 * LSB, 0.4 * LSB,
                      0.6 * LSB, 510.4 * LSB, 510.6 * LSB, 1.6])
    assert list(model_sine.ideal_codes(volts)) == [0, 0, 1, 510, 511, 511, 512, 1021, 1022, 1023]


def test_code_error_of_exact_codes_is_zero():
    volts = [0.1 * LSB, 100.7 * LSB, -200.7 * LSB]
    assert model_sine.code_error(rows(volts, [511, 612, 310])) == 0


def test_code_error_takes_the_worst_in_either_order():
    volts = [0.0, 10.0 * LSB]
    assert model_sine.code_error(rows(volts, [513, 522])) == 2
    assert model_sine.code_error(rows(volts[::-1], [522, 513])) == 2


def test_code_error_removes_the_offset_with_its_sign():
    # an offset of +3 LSB lowers every code by three
    volts = [0.0, 20.0 * LSB]
    codes = [508, 528]
    assert model_sine.code_error(rows(volts, codes)) == 3
    assert model_sine.code_error(rows(volts, codes), offset=3 * LSB) == 0
    assert model_sine.code_error(rows(volts, codes), offset=-3 * LSB) == 6


def test_code_error_fails_without_frames():
    with pytest.raises(model_measure.MeasureError):
        model_sine.code_error([])


def parameters(offset_mv, share):
    """Equal sides whose array holds SHARE of each top plate's capacitance."""
    values = {"offset_mv": offset_mv}
    array = 2048.0
    for side in "pn":
        for bit in range(10):
            values[f"{side}b{bit}"] = 2 ** bit * 2.0
        values[f"{side}bd"] = 2.0
        values[f"{side}att"] = array * (1 - share) / share - 100.0
        values[f"{side}load"] = 100.0
    return values


def test_input_offset_divides_by_the_array_share():
    assert model_sine.input_offset(parameters(1.0, 0.5)) == pytest.approx(2.0e-3)
    assert model_sine.input_offset(parameters(-1.0, 0.25)) == pytest.approx(-4.0e-3)


def test_input_offset_fails_on_a_missing_line():
    values = parameters(1.0, 0.5)
    del values["nb9"]
    with pytest.raises(KeyError):
        model_sine.input_offset(values)


def test_read_parameters_fails_on_garbled_value(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("* header\noffset_mv = one\n")
    with pytest.raises(ValueError):
        model_sine.read_parameters(path)


def test_record_starts_with_a_coherent_sine():
    volts = model_sine.record_volts()
    sine = volts[:model_sine.SINE_SAMPLES]
    spectrum = np.abs(np.fft.rfft(sine))
    assert np.argmax(spectrum) == model_sine.CYCLES
    assert np.max(np.abs(sine)) == pytest.approx(1.5 * 10 ** (-1 / 20), rel=1e-3)
    assert len(volts) == model_sine.SINE_SAMPLES + model_sine.HOLD * len(model_sine.STEP_LEVELS) \
        + model_sine.BURST


def test_committed_record_is_what_the_generator_writes(tmp_path):
    import subprocess
    relative = "tests/cases/model_sine.txt"
    subprocess.run([sys.executable, str(ROOT / "benches" / "model_sine.py"), "--record", relative],
                   cwd=tmp_path, check=True)
    assert record.record_differences(tmp_path / relative, ROOT / relative) == []


# ---- Prediction order ------------------------------------------------------------
# A ramp of 40 codes a sample, at code centres and with the comparator noise
# taken out, is predicted exactly in second order once three results exist:
# S0 = 2 and three comparisons. First order starts 40 codes short with
# S0 = 64, which takes eight.


def quiet_parameters(folder):
    lines = []
    for line in (ROOT / "tests" / "cases" / "model_nominal.params").read_text().splitlines():
        if line.startswith(("noise_fast_uv", "noise_slow_uv")):
            line = line.split("=")[0] + "= 0.001"
        lines.append(line)
    path = folder / "quiet.params"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def ramp_runs(tmp_path_factory):
    import run_model
    folder = tmp_path_factory.mktemp("order")
    params = quiet_parameters(folder)
    codes = 100 + 40 * np.arange(20)
    source = folder / "ramp.txt"
    record.write_record(source, (codes - 511) * LSB, "fast", "tests/test_model_benches.py")
    image = run_model.compile_model(folder)
    rows = {}
    for order in (1, 2):
        output = folder / f"ramp{order}.out"
        run_model.simulate(image, params, source, output, order=order)
        rows[order] = model_measure.load_output(output)
    return codes, rows


def test_both_orders_give_the_ramp_codes(ramp_runs):
    codes, rows = ramp_runs
    for order in (1, 2):
        assert [row["code"] for row in rows[order]] == list(codes)


def test_second_order_predicts_a_ramp(ramp_runs):
    _, rows = ramp_runs
    assert [row["comparisons"] for row in rows[2][4:]] == [3] * 16
    assert [row["comparisons"] for row in rows[1][4:]] == [8] * 16


def test_an_unknown_order_fails(tmp_path):
    import run_model
    with pytest.raises(run_model.ModelError):
        run_model.simulate(tmp_path / "none.vvp", tmp_path / "none.params", tmp_path / "in.txt",
                           tmp_path / "out.txt", order=3)
