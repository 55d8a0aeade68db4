#!/usr/bin/env bash
# --------------------------------------------------------------------------
# run_flow.sh    SAR controller through the OpenROAD flow
# --------------------------------------------------------------------------

set -euo pipefail

# ---- Folders ----------------------------------------------------------------

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs

fail() { echo "run_flow: $*" >&2; exit 1; }

for tool in make openroad sta yosys klayout iverilog vvp python3 /usr/bin/time; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME holds no flow Makefile"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# Yosys's abc hangs where TMPDIR is long and TERM is unset or dumb, so the
# flow gets a short TMPDIR of its own.
short_tmp=$(mktemp -d /tmp/ctk.XXXXXX)
trap 'rm -rf "$short_tmp"' EXIT
export TMPDIR=$short_tmp

rm -rf "$orfs"
mkdir -p "$orfs"
cd "$root"

# ---- Flow -------------------------------------------------------------------
# Run under `make -j`, the stock flow would join the caller's job server, and
# its rules then race (2_1_floorplan.sdc with no rule). It runs on its own.

unset MAKEFLAGS MFLAGS MAKELEVEL

/usr/bin/time -f '%e %U %S' -o "$work/flow.time" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk \
        WORK_HOME="$orfs" NUM_CORES=2 > "$work/flow.log" 2>&1 \
    || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

results=$orfs/results/sky130hd/cietrak_ctrl/base
logs=$orfs/logs/sky130hd/cietrak_ctrl/base
for file in 6_final.odb 6_final.v 6_final.sdc 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# ---- Timing -----------------------------------------------------------------
# The routed design is read back with the flow's own extraction and SDC, and
# each corner is judged on its own.

lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > "$work/timing.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
foreach corner {slow fast} {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack -corner \$corner \$side]
        if {abs(\$slack) > 1e6} { error "no timed \$check path at \$corner" }
        puts "\${check}_slack_\${corner}_ns = [format %.3f \$slack]"
    }
}
EOF
openroad -no_init -no_splash -threads 2 -exit "$work/timing.tcl" > "$work/timing.log" 2>&1 \
    || { cat "$work/timing.log" >&2; fail "the timing session failed"; }

# ---- Area -------------------------------------------------------------------

cat > "$work/area.tcl" <<EOF
read_liberty $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $results/6_final.v
link_design cietrak_ctrl
set area 0.0
foreach cell [get_cells *] {
    set area [expr {\$area + [get_property [get_lib_cells -of_objects \$cell] area]}]
}
puts "area_um2 = [format %.1f \$area]"
EOF
sta -no_init -no_splash -exit "$work/area.tcl" > "$work/area.log" 2>&1 \
    || { cat "$work/area.log" >&2; fail "the area session failed"; }

# ---- Power ------------------------------------------------------------------
# The routed netlist runs at gate level on the first 2000 frames of the ECG
# (slow mode) and of the 15 kHz sine (fast mode), in both prediction orders,
# and OpenSTA takes the typical corner's power from the simulated activity.

/usr/bin/time -f '%e' -o "$work/power.time" \
    python3 "$root/flow/gate_power.py" "$results" "$work/gate" > "$work/power.log" 2>&1 \
    || { cat "$work/power.log" >&2; fail "the gate-level power run failed"; }

# ---- Routing ----------------------------------------------------------------

route_line=$(grep -E 'DRT-0199.*Number of violations' "$logs/5_2_route.log" | tail -n 1 || true)
[ -n "$route_line" ] || fail "no violation count in $logs/5_2_route.log"
route_violations=$(sed -E 's/.*violations[^0-9]*([0-9]+).*/\1/' <<< "$route_line")

# ---- Figures ----------------------------------------------------------------

names=(setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
       route_violations area_um2 gated_registers history_registers gate_code_mismatches
       gate_valid_mismatches)
for mode in slow fast slow_second fast_second; do
    names+=(power_${mode}_uw power_${mode}_clock_uw power_${mode}_register_uw
            power_${mode}_combinational_uw power_${mode}_gate_uw
            power_${mode}_unannotated_pins mean_comparisons_${mode})
done

figures=$work/figures.txt
{
    grep -E '^(setup|hold)_slack_(slow|fast)_ns = ' "$work/timing.log" || true
    echo "route_violations = $route_violations"
    grep -E '^area_um2 = ' "$work/area.log" || true
    for name in "${names[@]:6}"; do
        grep -E "^$name = " "$work/power.log" || true
    done
} > "$figures"

for name in "${names[@]}"; do
    grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures" || fail "$name not found in the reports"
done

cat "$figures"
read -r wall user system < "$work/flow.time"
read -r power_wall < "$work/power.time"
echo "activity: gate-level simulation of the routed netlist, 2000 frames a mode and order"
echo "flow time: wall $wall s, CPU $(awk -v u="$user" -v s="$system" 'BEGIN { printf "%.1f", u + s }') s"
echo "power time: wall $power_wall s"
