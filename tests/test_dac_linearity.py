# --------------------------------------------------------------------------
# test_dac_linearity.py    Known-answer tests of the DAC linearity judge
# --------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dac_linearity as linearity  # noqa: E402

UNIT = 3.92


# ---- Synthetic capacitances ---------------------------------------------------


def side(extra=None, attenuation=3854.42, load=73.67):
    """One array in fF, ideal unless extra gives a line's added units."""
    values = {line: UNIT * units for line, units in linearity.UNITS.items()}
    for line, units in (extra or {}).items():
        values[line] += UNIT * units
    values["att"] = attenuation
    values["load"] = load
    return values


def arrays(p=None, n=None):
    return {"p": p or side(), "n": n or side()}


def write(path, values):
    lines = ["* cap_dac_match, fF"]
    for name, terminals in values.items():
        lines += [f"{name}{terminal} = {value:.12e}" for terminal, value in terminals.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---- Linearity ------------------------------------------------------------------


def test_ideal_arrays_are_linear():
    result = linearity.figures(arrays())
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["weight_error_pct"] == pytest.approx(0, abs=1e-9)


def test_msb_one_unit_large_on_both_sides():
    # levels 0..511 and 513..1024: LSB = 1024/1023, the MSB step is 2 units
    result = linearity.figures(arrays(side({"b9": 1}), side({"b9": 1})))
    assert result["dnl_lsb"] == pytest.approx(1022 / 1024, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(511 / 1024, abs=1e-9)


def test_msb_one_unit_small_on_both_sides():
    # the MSB step is 0 units: a missing code, DNL of exactly -1
    result = linearity.figures(arrays(side({"b9": -1}), side({"b9": -1})))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(511 / 1022, abs=1e-9)


def test_msb_error_on_one_side_counts_about_half():
    both = linearity.figures(arrays(side({"b9": 1}), side({"b9": 1})))["dnl_lsb"]
    one = linearity.figures(arrays(side({"b9": 1}), side()))["dnl_lsb"]
    other = linearity.figures(arrays(side(), side({"b9": 1})))["dnl_lsb"]
    assert one == pytest.approx(both / 2, rel=2e-3)
    assert other == pytest.approx(one, rel=1e-9)


def test_each_side_is_normalised_to_its_own_array():
    # P holds 1536 units and N 1025, so V(D) = D/1536 + (D + b9)/1025
    result = linearity.figures(arrays(side({"bd": 512}), side({"b9": 1})))
    step = 1 / 1536 + 1 / 1025
    lsb = step + 1 / 1025 / 1023
    assert result["dnl_lsb"] == pytest.approx((step + 1 / 1025) / lsb - 1, rel=1e-9)


def test_lsb_one_unit_large_gives_a_missing_code():
    # B0 weighs 2 units: odd-to-even steps of 0, even-to-odd steps of 2
    result = linearity.figures(arrays(side({"b0": 1}), side({"b0": 1})))
    assert result["dnl_lsb"] == pytest.approx(1.0, abs=1e-9)


def test_dummy_moves_no_code():
    result = linearity.figures(arrays(side({"bd": 3}), side({"bd": 3})))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_falling_transfer_fails():
    weights = [-(2 ** bit) for bit in reversed(range(linearity.BITS))]
    with pytest.raises(linearity.MeasureError):
        linearity.linearity(weights)


# ---- Weight errors --------------------------------------------------------------


def test_weight_error_against_the_array_share():
    # 513 of 1025 units against 512 of 1024
    result = linearity.figures(arrays(side({"b9": 1}), side()))
    assert result["p_b9_error_pct"] == pytest.approx(100 / 1025, rel=1e-9)
    assert result["p_b8_error_pct"] == pytest.approx(-100 / 1025, rel=1e-9)
    assert result["n_b9_error_pct"] == pytest.approx(0, abs=1e-9)


def test_worst_weight_error_in_either_side():
    small = {"b0": -0.02}
    large = {"b0": 0.05}
    first = linearity.figures(arrays(side(small), side(large)))
    second = linearity.figures(arrays(side(large), side(small)))
    assert first["weight_error_pct"] == pytest.approx(second["weight_error_pct"], rel=1e-9)
    assert first["weight_error_pct"] == pytest.approx(first["n_b0_error_pct"], rel=1e-9)
    assert first["n_b0_error_pct"] == pytest.approx(5.0, rel=1e-2)


def test_worst_weight_error_is_a_magnitude():
    result = linearity.figures(arrays(side({"b0": -0.05}), side({"b0": 0.02})))
    assert result["p_b0_error_pct"] < 0
    assert result["weight_error_pct"] == pytest.approx(-result["p_b0_error_pct"], rel=1e-9)


# ---- Capacitance a side --------------------------------------------------------------


def test_total_of_the_larger_side_in_either_order():
    small = side(attenuation=3000.0)
    large = side(attenuation=4000.0)
    array = UNIT * 1024
    for p, n in ((small, large), (large, small)):
        result = linearity.figures(arrays(p, n))
        assert result["total_pf"] == pytest.approx((array + 4000.0) / 1000, rel=1e-9)


def test_alpha_counts_attenuation_and_load():
    result = linearity.figures(arrays(side(attenuation=3000.0, load=100.0)))
    array = UNIT * 1024
    assert result["p_alpha"] == pytest.approx(array / (array + 3100.0), rel=1e-9)
    assert result["n_alpha"] == pytest.approx(array / (array + 3854.42 + 73.67), rel=1e-9)


# ---- Input -----------------------------------------------------------------------


def test_round_trip_through_a_file(tmp_path, monkeypatch, capsys):
    write(tmp_path / "cap_dac_match.txt", arrays(side({"b9": 1}), side({"b9": 1})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main(["dac_linearity.py"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["dnl_lsb"]) == pytest.approx(1022 / 1024, rel=1e-5)
    assert float(printed["inl_lsb"]) == pytest.approx(511 / 1024, rel=1e-5)
    assert len(printed) == 2 * len(linearity.LINES) + 8


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main(["dac_linearity.py"]) != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"pb9 = .*", "pb9 = nan", text),
    lambda text: re.sub(r"pload = .*", "pload = inf", text),
    lambda text: text.replace("nb3 = ", "nb3 = x"),
    lambda text: text.replace("nb3 = ", "nb3 = -"),
    lambda text: text.replace("natt = ", "natt "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pb0")),
    lambda text: text + "pb0 = 3.92\n",
    lambda text: text + "pb10 = 3.92\n",
    lambda text: "",
])
def test_garbled_file_fails(tmp_path, capsys, edit):
    path = write(tmp_path / "cap_dac_match.txt", arrays())
    path.write_text(edit(path.read_text()))
    assert linearity.main(["dac_linearity.py", str(path)]) != 0
    assert capsys.readouterr().out == ""
