#!/usr/bin/env bash
set -euo pipefail

# bash benches/wired_bench.sh DECK MODULE [OPTIONS]: a deck of benches/ on the schematic with
# estimated wire loads whatever layout the core has, then python3 -m measure.MODULE on what it
# wrote; the deck's own "name = value" lines are passed on as figures, and S21 in both modes on
# the configured netlist and on the wired schematic shows how far apart the two are
root=$PWD
bench=$1
module=$2
shift 2
source "$root/benches/command_bench.sh"

cd "$SIGNOFF_DIR"
write_includes
simulate "$bench"
grep -q "Using KLU as Direct Linear Solver" "$bench.log" || bench_fail "$bench.log does not show the KLU solver"
awk '$1 ~ /^[a-z][a-z0-9_]*$/ && $2 == "=" && $3 ~ /^[-+0-9.]/ {print $1 " = " $3}' "$bench.log"

gains() {
    echo ".include $1.spice" > circuit.spice
    simulate mode_gains
    for name in s21_high_db s21_low_db; do
        value=$(awk -v name=$name '$1 == name && $2 == "=" {print $3}' mode_gains.log)
        [[ $value =~ ^-?[0-9] ]] || bench_fail "no $name on $1.spice"
        echo "${name%_db}_$2_db = $value"
    done
}
gains netlist netlist
gains wired wired

cd "$root"
python3 -m "measure.$module" "$@"
