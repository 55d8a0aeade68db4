# --------------------------------------------------------------------------
# test_flow_power.py    Known-answer tests of the gate-level power run
# --------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
sys.path.insert(0, str(ROOT / "signals"))

import gate_power  # noqa: E402
from gate_power import GateError  # noqa: E402
from record import read_record, write_record  # noqa: E402

LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref"
           / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib")

HEADER = "# frame vin_v code comparisons miss valid\n"


def output(path, rows, miss=0):
    path.write_text(HEADER + "".join(f"{frame} 0.1 {code} {comparisons} {miss} 1\n"
                                     for frame, code, comparisons in rows))
    return path


def gate_output(path, rows):
    return output(path, rows, miss=-1)


# ---- Code mismatches --------------------------------------------------------


def mismatches(tmp_path, rows, other):
    return gate_power.code_mismatches(output(tmp_path / "a", rows),
                                      gate_output(tmp_path / "b", other))


def test_equal_records_have_no_mismatch(tmp_path):
    rows = [(0, 512, 10), (1, 513, 4), (2, 1023, 6)]
    assert mismatches(tmp_path, rows, rows) == 0


def test_codes_that_differ_are_counted(tmp_path):
    rows = [(0, 512, 10), (1, 513, 4), (2, 1023, 6)]
    other = [(0, 512, 10), (1, 514, 4), (2, 0, 6)]
    assert mismatches(tmp_path, rows, other) == 2


def test_comparisons_do_not_count_as_mismatch(tmp_path):
    rows = [(0, 512, 10), (1, 513, 4)]
    other = [(0, 512, 11), (1, 513, 3)]
    assert mismatches(tmp_path, rows, other) == 0


def test_frames_in_one_record_only_are_counted(tmp_path):
    rows = [(0, 512, 10), (1, 513, 4), (2, 7, 6)]
    other = [(0, 512, 10), (2, 7, 6), (3, 9, 5), (4, 9, 5)]
    assert mismatches(tmp_path, rows, other) == 3


# ---- VALID mismatches -------------------------------------------------------


def valid_output(path, flags, edges, miss=0):
    path.write_text(HEADER + "".join(f"{frame} 0.1 512 4 {miss} {flag}\n"
                                     for frame, flag in enumerate(flags))
                    + (f"# valid_edges = {edges}\n" if edges is not None else ""))
    return path


def valid_mismatches(tmp_path, flags, edges, other_flags, other_edges):
    return gate_power.valid_mismatches(valid_output(tmp_path / "a", flags, edges),
                                       valid_output(tmp_path / "b", other_flags, other_edges,
                                                    miss=-1))


def test_equal_strobes_have_no_mismatch(tmp_path):
    assert valid_mismatches(tmp_path, [0, 1, 1], 2, [0, 1, 1], 2) == 0


@pytest.mark.parametrize("flags, other", [([0, 1, 1], [1, 1, 0]), ([1, 1, 0], [0, 1, 1])])
def test_withheld_strobes_that_differ_are_counted(tmp_path, flags, other):
    assert valid_mismatches(tmp_path, flags, 2, other, 2) == 2


@pytest.mark.parametrize("edges, other_edges", [(5, 8), (8, 5)])
def test_strobe_width_difference_is_counted(tmp_path, edges, other_edges):
    assert valid_mismatches(tmp_path, [1, 1, 1], edges, [1, 1, 1], other_edges) == 3


@pytest.mark.parametrize("edges, other_edges", [(None, 2), (2, None)])
def test_missing_edge_count_fails(tmp_path, edges, other_edges):
    with pytest.raises(GateError, match="0 valid_edges lines"):
        valid_mismatches(tmp_path, [1, 1], edges, [1, 1], other_edges)


def test_repeated_edge_count_fails(tmp_path):
    good = valid_output(tmp_path / "a", [1], 1)
    bad = valid_output(tmp_path / "b", [1], 1, miss=-1)
    bad.write_text(bad.read_text() + "# valid_edges = 1\n")
    with pytest.raises(GateError, match="2 valid_edges lines"):
        gate_power.valid_mismatches(good, bad)


@pytest.mark.parametrize("line", ["0 0.1 512 10 -1", "0 0.1 x 10 -1 1", "0 0.1 1024 10 -1 1",
                                  "0 0.1 512 0 -1 1", "0 0.1 512 10 0 1", "0 0.1 512 10 -1 2"])
def test_garbled_line_fails(tmp_path, line):
    good = output(tmp_path / "a", [(0, 512, 10)])
    bad = tmp_path / "b"
    bad.write_text(HEADER + line + "\n")
    with pytest.raises(GateError, match="line 2"):
        gate_power.code_mismatches(good, bad)


def test_repeated_frame_fails(tmp_path):
    good = output(tmp_path / "a", [(0, 512, 10)])
    with pytest.raises(GateError, match="out of order"):
        gate_power.code_mismatches(good, gate_output(tmp_path / "b", [(0, 512, 10), (0, 512, 10)]))


def test_missing_or_empty_record_fails(tmp_path):
    good = output(tmp_path / "a", [(0, 512, 10)])
    with pytest.raises(GateError, match="no output record"):
        gate_power.code_mismatches(good, tmp_path / "missing")
    with pytest.raises(GateError, match="no converted frames"):
        gate_power.code_mismatches(good, gate_output(tmp_path / "b", []))


def test_mean_comparisons(tmp_path):
    path = gate_output(tmp_path / "a", [(0, 512, 10), (1, 513, 4), (2, 7, 7)])
    assert gate_power.mean_comparisons(path) == pytest.approx(7.0)


# ---- Windows and bench ------------------------------------------------------


def test_window_holds_the_first_frames(tmp_path):
    source = ROOT / "tests" / "cases" / "sine_15khz.txt"
    gate_power.write_window(source, tmp_path / "window.txt", "fast")
    window = read_record(tmp_path / "window.txt")
    assert window.mode == "fast"
    assert list(window.volts) == list(read_record(source).volts[:gate_power.WINDOW])


def test_window_of_the_wrong_mode_fails(tmp_path):
    with pytest.raises(GateError, match="slow mode, expected fast"):
        gate_power.write_window(ROOT / "tests" / "cases" / "ecg_60bpm.txt",
                                tmp_path / "window.txt", "fast")


def test_bench_gives_the_same_codes_with_and_without_gate_level(tmp_path):
    record = tmp_path / "record.txt"
    write_record(record, [-0.6, -0.2, 0.0, 0.3, 0.31, 0.7, 0.1, -0.4], "fast",
                 "tests/test_flow_power.py")
    sources = [ROOT / "rtl" / "cietrak_ctrl.sv", *gate_power.MODEL_SOURCES]
    gate_power.compile_bench(tmp_path / "rtl.vvp", sources, [])
    gate_power.compile_bench(tmp_path / "gate.vvp", sources, ["GATE_LEVEL"])
    gate_power.simulate(tmp_path / "rtl.vvp", record, tmp_path / "rtl.out")
    gate_power.simulate(tmp_path / "gate.vvp", record, tmp_path / "gate.out", tmp_path / "run.vcd")

    assert gate_power.code_mismatches(tmp_path / "rtl.out", tmp_path / "gate.out") == 0
    rows = [line.split() for line in (tmp_path / "gate.out").read_text().splitlines()
            if not line.startswith("#")]
    assert len(rows) == 8
    assert {row[4] for row in rows} == {"-1"}
    dump = (tmp_path / "run.vcd").read_text()
    assert "$scope module ctrl $end" in dump
    assert "$scope module search_gate $end" in dump
    assert "$scope module core $end" not in dump


# ---- Clock gates in a netlist -----------------------------------------------
# count on the free clock, code behind the search gate through a leaf
# buffer, last_code and depth behind the history gate.

GATED_NETLIST = """\
module top (clk, d, q);
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dlclkp_1 \\search_gate.gate.latch  (.CLK(clknet_0_clk),
    .GATE(enable),
    .GCLK(gated));
 sky130_fd_sc_hd__dlclkp_1 \\history_gate.gate.latch  (.CLK(clknet_0_clk),
    .GATE(result),
    .GCLK(history));
 sky130_fd_sc_hd__clkbuf_1 clkbuf_1_gated (.A(gated),
    .X(gated_leaf));
 sky130_fd_sc_hd__dfrtp_1 \\count[0]$_DFF_PN0_  (.D(d),
    .CLK(clknet_0_clk),
    .RESET_B(r),
    .Q(c0));
 sky130_fd_sc_hd__dfxtp_1 \\code[3]$_DFFE_PP_  (.D(d),
    .CLK(gated_leaf),
    .Q(q));
 sky130_fd_sc_hd__dfxtp_1 restarted$_DFF_P_ (.D(d),
    .CLK(gated),
    .Q(p));
 sky130_fd_sc_hd__dfrtp_1 \\last_code[2]$_DFF_PN0_  (.D(d),
    .CLK(history),
    .RESET_B(r),
    .Q(a2));
 sky130_fd_sc_hd__dfrtp_1 \\depth[1]$_DFF_PN0_  (.D(d),
    .CLK(history),
    .RESET_B(r),
    .Q(h1));
endmodule
"""

MAP = {"free": ("count",), "history_gate": ("last_code", "depth")}


def netlist(tmp_path, text):
    path = tmp_path / "netlist.v"
    path.write_text(text)
    return path


def check(tmp_path, text, clock_map=MAP):
    return gate_power.check_clock_map(netlist(tmp_path, text), clock_map, "search_gate")


def test_gated_netlist_passes(tmp_path):
    assert check(tmp_path, GATED_NETLIST) == {"free": 1, "history_gate": 2, "search_gate": 2}


# Each wrong netlist or map: the text replaced in GATED_NETLIST, its
# replacement, the map, and the error that must be raised.
WRONG_CLOCKS = {
    "gated register on the free clock":
        (".CLK(gated_leaf)", ".CLK(clk)", MAP,
         "code.*through no gate, expected search_gate"),
    "free register behind a gate":
        (".CLK(clknet_0_clk),\n    .RESET_B", ".CLK(gated),\n    .RESET_B", MAP,
         "count.*through search_gate, expected no gate"),
    "history register behind the search gate":
        (".CLK(history),\n    .RESET_B(r),\n    .Q(a2)", ".CLK(gated),\n    .RESET_B(r),\n    .Q(a2)",
         MAP, "last_code.*through search_gate, expected history_gate"),
    "search register behind the history gate":
        (".CLK(gated_leaf)", ".CLK(history)", MAP,
         "code.*through history_gate, expected search_gate"),
    "gate behind a gate":
        ("history_gate.gate.latch  (.CLK(clknet_0_clk)", "history_gate.gate.latch  (.CLK(gated)",
         MAP, "through history_gate and search_gate"),
    "third gate":
        ("sky130_fd_sc_hd__clkbuf_1 clkbuf_1_gated", "sky130_fd_sc_hd__dlclkp_1 second", MAP,
         "clock gates history_gate, search_gate, second"),
    "missing gate":
        ("sky130_fd_sc_hd__dlclkp_1 \\history_gate", "sky130_fd_sc_hd__clkbuf_1 \\history_gate",
         MAP, "clock gates search_gate, expected history_gate"),
    "no gate":
        ("dlclkp_1", "clkbuf_1", MAP, "clock gates none"),
    "missing free register":
        ("", "", {"free": ("count", "valid"), "history_gate": ("last_code", "depth")},
         "no register valid"),
    "gate without registers":
        (".CLK(history)", ".CLK(gated)", {"free": ("count",), "history_gate": ("older_code",)},
         "no register behind history_gate"),
    "clock through logic":
        ("sky130_fd_sc_hd__clkbuf_1 clkbuf_1_gated (.A(gated),",
         "sky130_fd_sc_hd__and2_1 clkbuf_1_gated (.A(gated), .B(b),", MAP,
         "through sky130_fd_sc_hd__and2_1"),
}


@pytest.mark.parametrize("case", WRONG_CLOCKS.values(), ids=WRONG_CLOCKS.keys())
def test_wrong_clock_fails(tmp_path, case):
    old, new, clock_map, message = case
    text = GATED_NETLIST.replace(old, new) if old else GATED_NETLIST
    assert text != GATED_NETLIST or not old
    with pytest.raises(GateError, match=message):
        check(tmp_path, text, clock_map)


# ---- Power of a few flip-flops ----------------------------------------------
# Four dfxtp_1 on a 100 MHz clock, D toggling once a cycle, so Q does too. The
# inputs switch in 0.01 ns and each Q drives 0.0005 pF, the first index point
# of the Liberty tables, so each energy is a table entry. The nets have no
# wire capacitance.

FLOPS   = 4
PERIOD  = 10.0                  # ns
CYCLES  = 1000
SLEW    = 0.01                  # ns
LOAD    = 0.0005                # pF
VDD     = 1.8

POWER_NETLIST = """\
module flops (clk, d, q0, q1, q2, q3);
 input clk;
 input d;
 output q0;
 output q1;
 output q2;
 output q3;
""" + "".join(f" sky130_fd_sc_hd__dfxtp_1 ff{i} (.CLK(clk), .D(d), .Q(q{i}));\n"
              for i in range(FLOPS)) + "endmodule\n"

POWER_SDC = f"""\
create_clock -name clk -period {PERIOD} [get_ports clk]
set_input_transition {SLEW} [all_inputs]
set_load {LOAD} [all_outputs]
"""

def spef(design, flops):
    """Parasitics with no wire capacitance on the Q nets."""
    return f"""\
*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "Thu Jan  1 00:00:00 1970"
*VENDOR "none"
*PROGRAM "none"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

""" + "".join(f"*D_NET q{i} 0\n*CONN\n*P q{i} O\n*I ff{i}:Q O\n*END\n\n" for i in range(flops))


def write_vcd(path, skip=()):
    """Clock, D falling or rising at each falling clock edge, Q one step
    after each rising edge; SKIP names signals to leave out."""
    signals = {"clk": "a", "d": "b"} | {f"q{i}": chr(ord("c") + i) for i in range(FLOPS)}
    lines = ["$timescale 1ps $end", "$scope module bench $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in signals.items()]
    for i in range(FLOPS):
        lines.append(f"$scope module ff{i} $end")
        for pin, net in (("CLK", "clk"), ("D", "d"), ("Q", f"q{i}")):
            if f"ff{i}/{pin}" not in skip:
                lines.append(f"$var wire 1 {signals[net]} {pin} $end")
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end",
              "#0", "$dumpvars"] + [f"0{code}" for code in signals.values()]
    lines.append("$end")
    step = int(PERIOD * 1000)
    value = 0
    for cycle in range(CYCLES):
        lines += [f"#{cycle * step + step // 2}", f"1{signals['clk']}"]
        if cycle > 0:
            lines.append(f"#{cycle * step + step // 2 + 100}")
            lines += [f"{value}{signals[f'q{i}']}" for i in range(FLOPS)]
        value = 1 - value
        lines += [f"#{cycle * step + step}", f"0{signals['clk']}", f"{value}{signals['d']}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def liberty_cell(name):
    text = LIBERTY.read_text()
    start = text.index(f'cell ("{name}")')
    return text[start:text.index("\n    cell (", start + 1)]


def first_entry(cell, pin, kind):
    """The first entry of a pin's internal power table, with its index points."""
    block = cell[cell.index(f'pin ("{pin}")'):]
    block = block[block.index(f'{kind} ("'):]
    block = block[:block.index("}")]
    indices = [float(re.search(rf'{index}\("([-0-9.e]+)', block).group(1))
               for index in re.findall(r"(index_\d)\(", block)]
    value = float(re.search(r'values\("([-0-9.e]+)', block).group(1))
    return value, indices


def expected_register_power():
    """Each flip-flop's power in W from the Liberty tables, energies in pJ."""
    cell = liberty_cell("sky130_fd_sc_hd__dfxtp_1")
    rate = 1e9 / PERIOD                         # cycles a second
    energy = {}
    for pin, indices in (("CLK", [SLEW]), ("D", [SLEW]), ("Q", [SLEW, LOAD])):
        entries = [first_entry(cell, pin, kind) for kind in ("rise_power", "fall_power")]
        for _, points in entries:
            assert points == indices
        energy[pin] = sum(value for value, _ in entries) / 2
    leakage = float(re.search(r"cell_leakage_power : ([0-9.e-]+)", cell).group(1)) * 1e-9
    internal = (2 * rate * energy["CLK"] + rate * energy["D"] + rate * energy["Q"]) * 1e-12
    switching = 0.5 * LOAD * 1e-12 * VDD ** 2 * rate
    return FLOPS * (internal + switching + leakage)


@pytest.fixture
def flops(tmp_path):
    files = {"netlist": tmp_path / "flops.v", "sdc": tmp_path / "flops.sdc",
             "spef": tmp_path / "flops.spef"}
    files["netlist"].write_text(POWER_NETLIST)
    files["sdc"].write_text(POWER_SDC)
    files["spef"].write_text(spef("flops", FLOPS))
    return files


def measure(flops, vcd, log):
    return gate_power.measure_power("power_test", flops["netlist"], flops["spef"], flops["sdc"],
                                    vcd, PERIOD, log, liberty=LIBERTY, scope="bench/dut",
                                    top="flops")


def test_flip_flop_power_matches_the_liberty(tmp_path, flops):
    figures = measure(flops, write_vcd(tmp_path / "flops.vcd"), tmp_path / "power.log")
    expected = expected_register_power() * 1e6
    assert figures["power_test_register_uw"] == pytest.approx(expected, rel=0.02)
    assert figures["power_test_uw"] == pytest.approx(expected, rel=0.02)
    assert figures["power_test_clock_uw"] == 0
    assert figures["power_test_combinational_uw"] == 0
    assert figures["power_test_gate_uw"] == 0
    assert figures["power_test_unannotated_pins"] == 0
    # D and Q of each flip-flop, d and the q ports; the clock pins keep the
    # clock's own activity
    assert figures["power_test_annotated_pins"] == 2 * FLOPS + 1 + FLOPS


def test_missing_vcd_fails(tmp_path, flops):
    with pytest.raises(GateError, match="no POWER_VCD file"):
        measure(flops, tmp_path / "missing.vcd", tmp_path / "power.log")


def test_unannotated_pin_fails(tmp_path, flops):
    vcd = write_vcd(tmp_path / "flops.vcd", skip=["ff2/D"])
    with pytest.raises(GateError, match="1 pins outside the clock network"):
        measure(flops, vcd, tmp_path / "power.log")


def spef_naming(flops, instance):
    flops["spef"].write_text(spef("flops", FLOPS) + "*D_NET d 0\n*CONN\n*P d I\n*I ff0:D I\n"
                             f"*I {instance}:DIODE I\n*END\n")


def test_antenna_diode_left_out_of_the_netlist_passes(tmp_path, flops):
    spef_naming(flops, "ANTENNA_1")
    figures = measure(flops, write_vcd(tmp_path / "flops.vcd"), tmp_path / "power.log")
    assert figures["power_test_register_uw"] == pytest.approx(expected_register_power() * 1e6,
                                                              rel=0.02)


def test_other_cell_left_out_of_the_netlist_fails(tmp_path, flops):
    spef_naming(flops, "ghost")
    with pytest.raises(GateError, match="ghost"):
        measure(flops, write_vcd(tmp_path / "flops.vcd"), tmp_path / "power.log")


# ---- Power behind a clock gate ------------------------------------------------
# Two dfxtp_1 with D held low behind a dlclkp_1 that is open every other
# cycle: the registers' power is their clock pins' energy at half the clock
# rate. The gated clock's slew is not an index point; the clock pin's energy
# moves by under 2 % between 0.01 ns and 0.05 ns.

GATED_FLOPS = 2

GATED_POWER_NETLIST = """\
module gated (clk, en, d, q0, q1);
 input clk;
 input en;
 input d;
 output q0;
 output q1;
 wire gclk;
 sky130_fd_sc_hd__dlclkp_1 g (.CLK(clk), .GATE(en), .GCLK(gclk));
""" + "".join(f" sky130_fd_sc_hd__dfxtp_1 ff{i} (.CLK(gclk), .D(d), .Q(q{i}));\n"
              for i in range(GATED_FLOPS)) + "endmodule\n"


def write_gated_vcd(path):
    """The enable rises and falls at falling clock edges, so every other
    rising edge passes the gate."""
    codes = {"clk": "a", "en": "b", "d": "c", "gclk": "d", "q0": "e", "q1": "f"}
    lines = ["$timescale 1ps $end", "$scope module bench $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$scope module g $end", "$var wire 1 a CLK $end", "$var wire 1 b GATE $end",
              "$var wire 1 d GCLK $end", "$upscope $end"]
    for i in range(GATED_FLOPS):
        lines += [f"$scope module ff{i} $end", "$var wire 1 d CLK $end", "$var wire 1 c D $end",
                  f"$var wire 1 {codes[f'q{i}']} Q $end", "$upscope $end"]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars"]
    lines += [f"0{code}" for code in codes.values()] + ["$end"]
    step = int(PERIOD * 1000)
    enable = 0
    for cycle in range(CYCLES):
        lines += [f"#{cycle * step + step // 2}", "1a"] + (["1d"] if enable else [])
        enable = 1 - enable
        lines += [f"#{cycle * step + step}", "0a"] + (["0d"] if not enable else [])
        lines.append(f"{enable}b")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_registers_behind_a_clock_gate_see_the_gated_rate(tmp_path, flops):
    flops["netlist"].write_text(GATED_POWER_NETLIST)
    flops["spef"].write_text(spef("gated", GATED_FLOPS))
    figures = gate_power.measure_power("power_test", flops["netlist"], flops["spef"], flops["sdc"],
                                       write_gated_vcd(tmp_path / "gated.vcd"), PERIOD,
                                       tmp_path / "power.log", liberty=LIBERTY,
                                       scope="bench/dut", top="gated")
    cell = liberty_cell("sky130_fd_sc_hd__dfxtp_1")
    energy = sum(first_entry(cell, "CLK", kind)[0] for kind in ("rise_power", "fall_power")) / 2
    expected = GATED_FLOPS * (1e9 / PERIOD) * energy * 1e-12 * 1e6
    assert figures["power_test_register_uw"] == pytest.approx(expected, rel=0.03)
    assert figures["power_test_gate_uw"] > 0
    assert figures["power_test_clock_uw"] == pytest.approx(figures["power_test_gate_uw"])
    assert figures["power_test_unannotated_pins"] == 0
