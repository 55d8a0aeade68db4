# --------------------------------------------------------------------------
# test_gen_cap_dac.py    The DAC generator's netlist and floorplan table
# --------------------------------------------------------------------------

import re
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spice"))

import gen_cap_dac as gen  # noqa: E402

UNITS = {"B9": 512, "B8": 256, "B7": 128, "B6": 64, "B5": 32, "B4": 16,
         "B3": 8, "B2": 4, "B1": 2, "B0": 1, "BD": 1}


def placed_units(rows, segments):
    """Units of each bit line in a floorplan."""
    count = Counter()
    for name in rows:
        if name != gen.MIXED:
            count[name] += gen.ROW_UNITS
    for name, units in segments:
        count[name] += units
    return count


# ---- Floorplan ------------------------------------------------------------------


def test_every_bit_line_gets_its_units():
    assert placed_units(gen.row_map(), gen.mixed_row()) == Counter(UNITS)


def test_full_rows_mirror_about_the_centre_row():
    rows = gen.row_map()
    assert rows[0] == gen.MIXED
    assert rows[16] == "B5"
    for m in range(1, 16):
        assert rows[16 - m] == rows[16 + m]
    # the largest bit every second row from the outside, the next every fourth
    assert rows[1] == rows[3] == rows[31] == "B9"
    assert rows[2] == rows[6] == rows[30] == "B8"


def test_mixed_row_mirrors_about_its_centre():
    names = [name for name, _ in gen.mixed_row()]
    assert names == ["B4", "B3", "B2", "B1", "B0", "BD", "B1", "B2", "B3", "B4"]
    units = [units for _, units in gen.mixed_row()]
    assert units == units[::-1]


def test_swapped_counts_follow_into_the_floorplan(monkeypatch):
    swapped = [("B9", 256), ("B8", 512)] + [(f"B{bit}", 2 ** bit) for bit in range(7, -1, -1)]
    monkeypatch.setattr(gen, "bit_lines", lambda: swapped + [("BD", 1)])
    rows = gen.row_map()
    assert rows.count("B8") == 16 and rows.count("B9") == 8
    assert rows[1] == "B8"


def test_counts_that_cannot_fill_the_rows_fail(monkeypatch):
    short = [(f"B{bit}", 2 ** bit) for bit in range(8, -1, -1)] + [("BD", 1)]
    monkeypatch.setattr(gen, "bit_lines", lambda: short)
    with pytest.raises(ValueError):
        gen.row_map()


# ---- Netlist and table ------------------------------------------------------------


def test_netlist_holds_units_dummies_and_attenuation():
    text = gen.netlist()
    lines = Counter(re.findall(r"^x\w+ (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 w=(\S+)", text, re.M))
    for name, units in UNITS.items():
        assert lines[("TOP", name, "1.25")] == units
    assert lines[("VSS", "VSS", "1.25")] == gen.dummy_count() == 142 + 124
    assert lines[("TOP", "VSS", "21.8")] == 4


def test_ring_and_end_dummies_are_counted_apart():
    text = gen.netlist()
    groups = Counter(re.findall(r"^x([a-z]+)_\d+ VSS VSS ", text, re.M))
    assert groups["dum"] == gen.ring_dummy_count() == 2 * 39 + 2 * 32
    # two at each end of the 31 full rows, none beside the mixed row
    assert groups["end"] == gen.end_dummy_count() == 2 * 2 * 31
    assert sum(groups.values()) == gen.dummy_count()


def test_end_dummies_follow_the_full_rows(monkeypatch):
    monkeypatch.setattr(gen, "END_UNITS", 3)
    full_rows = sum(1 for name in gen.row_map() if name != gen.MIXED)
    assert gen.end_dummy_count() == 2 * 3 * full_rows
    assert re.search(r"^set end_units 3$", gen.plan(), re.M)


def test_plan_lists_the_rows_and_segments():
    text = gen.plan()
    rows = re.search(r"^set rows \{(.*)\}$", text, re.M).group(1).split()
    assert rows == gen.row_map()
    assert re.search(r"^set ring_row_units 39$", text, re.M)
    assert re.search(r"^set end_units 2$", text, re.M)
    assert "{B0 1} {BD 1}" in text


def test_plan_alone_leaves_the_netlist(tmp_path):
    plan = tmp_path / "plan.tcl"
    netlist = tmp_path / "cap_dac.spice"
    committed = Path(gen.__file__).with_name("cap_dac.spice")
    before = committed.stat().st_mtime_ns
    assert gen.main(["gen_cap_dac.py", "--plan", str(plan)]) == 0
    assert plan.is_file()
    assert committed.stat().st_mtime_ns == before
    assert gen.main(["gen_cap_dac.py", str(netlist), "--plan", str(plan)]) == 0
    assert netlist.read_text() == gen.netlist()


def test_plan_without_a_file_fails():
    assert gen.main(["gen_cap_dac.py", "--plan"]) == 2
