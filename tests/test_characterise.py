# --------------------------------------------------------------------------
# test_characterise.py    Known-answer tests of the characteriser's fits
# --------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import characterise  # noqa: E402

VDD = 1.8
SETTINGS = {"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}


# ---- Decision time ----------------------------------------------------------------


def decision(overdrive_mv, t0=1.0, tau=0.08):
    return t0 + tau * math.log(VDD / (abs(overdrive_mv) * 1e-3))


def test_fit_recovers_t0_and_tau_from_both_signs():
    points = [(-3.0, decision(-3.0)), (3.0, decision(3.0)), (-30.0, decision(-30.0)),
              (30.0, decision(30.0))]
    t0, tau, residual = characterise.fit_decision(points, VDD)
    assert t0 == pytest.approx(1.0, abs=1e-9)
    assert tau == pytest.approx(0.08, abs=1e-9)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_fit_does_not_depend_on_the_order():
    points = [(3.0, decision(3.0, 0.5, 0.2)), (30.0, decision(30.0, 0.5, 0.2))]
    assert characterise.fit_decision(points, VDD)[:2] == pytest.approx((0.5, 0.2))
    assert characterise.fit_decision(points[::-1], VDD)[:2] == pytest.approx((0.5, 0.2))


def test_fit_reports_the_worst_residual():
    points = [(3.0, decision(3.0) + 0.01), (3.0, decision(3.0) - 0.01), (30.0, decision(30.0)),
              (30.0, decision(30.0))]
    assert characterise.fit_decision(points, VDD)[2] == pytest.approx(0.01, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(3.0, 1.5), (3.0, 1.5)],
    [(0.0, 1.5), (30.0, 1.2)],
    [(3.0, float("nan")), (30.0, 1.2)],
])
def test_fit_fails_on_unusable_points(points):
    with pytest.raises(characterise.CharacteriseError):
        characterise.fit_decision(points, VDD)


# ---- Noise ----------------------------------------------------------------------


def sweep(density, transconductance=1e-4, top=1e12):
    frequency = np.logspace(3, math.log10(top), 400)
    gain = np.full_like(frequency, transconductance)
    return frequency, gain, density * transconductance * np.ones_like(frequency)


def test_white_noise_integrates_to_density_over_twice_the_period():
    period = 0.4e-9
    result = characterise.referred_noise(*sweep(10e-9), period)
    expected = 10e-9 * math.sqrt(1 / (2 * period)) * 1e6
    assert result["noise_uv"] == pytest.approx(expected, rel=0.01)
    assert result["density_nv"] == pytest.approx(10.0, rel=1e-6)


def test_noise_scales_with_density_and_period():
    period = 0.4e-9
    base = characterise.referred_noise(*sweep(10e-9), period)["noise_uv"]
    assert characterise.referred_noise(*sweep(20e-9), period)["noise_uv"] == pytest.approx(2 * base,
                                                                                          rel=1e-3)
    longer = characterise.referred_noise(*sweep(10e-9), 2 * period)["noise_uv"]
    assert longer == pytest.approx(base / math.sqrt(2), rel=0.01)


def test_noise_is_referred_through_the_transconductance():
    period = 0.4e-9
    frequency, gain, output = sweep(10e-9, transconductance=1e-4)
    doubled = characterise.referred_noise(frequency, 2 * gain, output, period)
    assert doubled["noise_uv"] == pytest.approx(
        characterise.referred_noise(frequency, gain, output, period)["noise_uv"] / 2, rel=1e-3)


def test_noise_fails_when_the_gain_is_not_flat():
    frequency, gain, output = sweep(10e-9)
    gain = gain * (1 + frequency / 1e8)
    with pytest.raises(characterise.CharacteriseError):
        characterise.referred_noise(frequency, gain, output, 0.4e-9)


def test_noise_fails_on_a_short_sweep():
    with pytest.raises(characterise.CharacteriseError):
        characterise.referred_noise(*sweep(10e-9, top=1e10), 0.4e-9)


def test_slow_integration_lowers_the_noise_by_the_root_of_the_periods():
    fast = characterise.referred_noise(*sweep(13e-9), 0.394e-9)["noise_uv"]
    slow = characterise.referred_noise(*sweep(13e-9), 3.73e-9)["noise_uv"]
    assert fast == pytest.approx(464, rel=0.02)
    assert slow == pytest.approx(fast * math.sqrt(0.394 / 3.73), rel=0.01)


# ---- Noise data file --------------------------------------------------------------


def write_sweep(path, rows=40, header="frequency gain output"):
    frequency = np.logspace(3, 11, rows)
    lines = [header] + [f"{f:.6e} 1e-2 {1e-10:.6e}" for f in frequency]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_noise_file_reads_three_columns(tmp_path):
    frequency, gain, output = characterise.read_noise(write_sweep(tmp_path / "char_noise_slow.txt"))
    assert len(frequency) == 40
    assert frequency[0] == pytest.approx(1e3)
    assert gain[0] == pytest.approx(1e-2)
    assert output[0] == pytest.approx(1e-10)


def test_noise_file_missing_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_noise(tmp_path / "char_noise_slow.txt")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("frequency gain output", "frequency output"),
    lambda text: text.replace("1e-2", "nan", 1),
    lambda text: text.replace("1e-2", "x", 1),
    lambda text: "\n".join(text.splitlines()[:10]),
])
def test_noise_file_garbled_fails(tmp_path, garble):
    path = write_sweep(tmp_path / "char_noise_fast.txt")
    path.write_text(garble(path.read_text()))
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_noise(path)


# ---- Integration time ---------------------------------------------------------------


def speed_figures():
    return {"fast_integration_ns_2": 0.394, "fast_integration_ns_3": 0.396,
            "slow_integration_ns_2": 3.72, "slow_integration_ns_3": 3.74}


def test_integration_time_is_the_mean_of_each_speed():
    values = speed_figures()
    assert characterise.integration_time(values, "fast") == pytest.approx(0.395)
    assert characterise.integration_time(values, "slow") == pytest.approx(3.73)


@pytest.mark.parametrize("value", [None, -1.0, 0.0, float("nan")])
def test_integration_time_fails_without_a_slow_figure(value):
    values = speed_figures()
    if value is None:
        del values["slow_integration_ns_3"]
    else:
        values["slow_integration_ns_3"] = value
    with pytest.raises(characterise.CharacteriseError):
        characterise.integration_time(values, "slow")


def test_figures_fail_on_a_missing_or_repeated_slow_integration():
    names = ["fast_integration_ns_2", "slow_integration_ns_2"]
    with pytest.raises(characterise.CharacteriseError):
        characterise.figures("fast_integration_ns_2 = 0.394\n", names, "char_speed")
    with pytest.raises(characterise.CharacteriseError):
        characterise.figures("fast_integration_ns_2 = 0.394\nslow_integration_ns_2 = 3.7\n"
                             "slow_integration_ns_2 = 3.7\n", names, "char_speed")
    assert characterise.figures("fast_integration_ns_2 = 0.394\nslow_integration_ns_2 = 3.7\n",
                                names, "char_speed") == {"fast_integration_ns_2": 0.394,
                                                         "slow_integration_ns_2": 3.7}


# ---- Parameter file ------------------------------------------------------------------


def parameters():
    return {name: 1.0 for name in characterise.ORDER}


def test_parameter_file_holds_both_noise_figures(tmp_path):
    values = parameters()
    values["noise_fast_uv"] = 464.3
    values["noise_slow_uv"] = 261.6
    path = tmp_path / "model.params"
    characterise.write_parameters(path, SETTINGS, values, {})
    lines = path.read_text().splitlines()
    assert "noise_fast_uv = 464.3" in lines
    assert "noise_slow_uv = 261.6" in lines
    assert not any(line.startswith("noise_uv") for line in lines)


@pytest.mark.parametrize("name", ["noise_slow_uv", "noise_fast_uv"])
def test_parameter_file_fails_without_a_noise_figure(tmp_path, name):
    values = parameters()
    del values[name]
    path = tmp_path / "model.params"
    with pytest.raises(characterise.CharacteriseError):
        characterise.write_parameters(path, SETTINGS, values, {})
    assert not path.exists()


def test_parameter_file_fails_on_a_non_finite_noise_figure(tmp_path):
    values = parameters()
    values["noise_slow_uv"] = float("nan")
    with pytest.raises(characterise.CharacteriseError):
        characterise.write_parameters(tmp_path / "model.params", SETTINGS, values, {})


def test_noise_figures_are_printed_as_estimates():
    assert characterise.LABELS == {"noise_fast_uv": "noise_fast_estimate_uv",
                                   "noise_slow_uv": "noise_slow_estimate_uv"}


# ---- Deck parameters -----------------------------------------------------------------


def test_deck_parameters_follow_the_includes(tmp_path, signoff_environment):
    header, netlist = signoff_environment
    deck = tmp_path / "deck.sp"
    deck.write_text("deck title\nr1 a 0 {offset}\n.end\n")

    run = characterise.spice_deck.write_deck(deck, tmp_path / "run", params=[".param offset = 1e-4"])
    lines = run.read_text().splitlines()
    assert lines[:5] == ["deck title", f".include {header}", f".include {netlist}",
                         ".param offset = 1e-4", "r1 a 0 {offset}"]
    plain = characterise.spice_deck.write_deck(deck, tmp_path / "plain").read_text().splitlines()
    assert plain[:4] == ["deck title", f".include {header}", f".include {netlist}",
                         "r1 a 0 {offset}"]
    assert (tmp_path / "run" / ".spiceinit").read_text() == characterise.spice_deck.SPICEINIT
