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
