#!/usr/bin/env bash
# --------------------------------------------------------------------------
# logic_bench.sh    Build and run the controller's self-checking bench
# --------------------------------------------------------------------------

set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/cietrak_ctrl.sv
params=$root/tests/cases/model_nominal.params
out=${SIGNOFF_DIR:-$root/build/logic_bench}
seed=1

usage() { echo "usage: $0 [-r RTL] [-p PARAMS] [-o FOLDER] [-s SEED]" >&2; exit 2; }
fail()  { echo "logic_bench: $*" >&2; exit 1; }

while getopts "r:p:o:s:" option; do
    case $option in
        r) rtl=$OPTARG ;;
        p) params=$OPTARG ;;
        o) out=$OPTARG ;;
        s) seed=$OPTARG ;;
        *) usage ;;
    esac
done

for tool in iverilog vvp timeout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in "$rtl" "$params" "$root/model/cietrak_core_model.sv" "$root/tb/logic_bench.sv"; do
    [ -f "$file" ] || fail "$file not found"
done

# ---- Build ------------------------------------------------------------------

mkdir -p "$out"
rm -f "$out/logic_bench.vvp" "$out/logic_bench.log"
iverilog -g2012 -Wall -s logic_bench -o "$out/logic_bench.vvp" \
    "$root/tb/logic_bench.sv" "$rtl" "$root/model/cietrak_core_model.sv" \
    || fail "the bench does not build"

# ---- Run --------------------------------------------------------------------

timeout 1200 vvp -n "$out/logic_bench.vvp" +params="$params" +seed="$seed" \
    > "$out/logic_bench.log" 2>&1
status=$?
cat "$out/logic_bench.log"
[ $status -eq 0 ] || fail "the simulation ended with status $status"

# ---- Figures ----------------------------------------------------------------
# The exit status says whether the bench ran to its end. Whether it passed is
# for its figures to say, so that a planted fault is judged by them.

figures=$(tail -n 3 "$out/logic_bench.log")
for name in failures checks unknown_outputs; do
    grep -Eq "^$name = [0-9]+$" <<< "$figures" || fail "no $name at the end of the log"
done
