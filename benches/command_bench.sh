# sourced by the command benches from inside $SIGNOFF_DIR, with root and bench set

bench_fail() {
    echo "$bench: $*" >&2
    exit 1
}

# the drawn leaves, which $SIGNOFF_NETLIST must define (the bench's cell lists both)
drawn_cells="lna_core gain_switch"

# files that a definitions file of cells/ includes ahead of its subcircuit
definition_parts() {
    awk '$1 == ".subckt" {exit} $1 == ".include" {print $2}' "$root/cells/$1"
}

# whether a file of cells/ defines a subcircuit that $SIGNOFF_NETLIST defines too
from_netlist() {
    local name
    for name in $(awk 'tolower($1) == ".subckt" {print tolower($2)}' "$root/cells/$1"); do
        grep -qi "^\.subckt $name " "$SIGNOFF_NETLIST" && return 0
    done
    return 1
}

# corner header, then the top level composed on the wired schematic and on the configured
# netlist, each as one include file with its instance lines at the deck's top level
write_includes() {
    local cell file
    for cell in $drawn_cells; do
        grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST" ||
            bench_fail "\$SIGNOFF_NETLIST defines no $cell, so its schematic would be simulated; list it in the bench's cell"
    done
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
    { cat "$SIGNOFF_HEADER"; echo ".option reltol=1e-4"; } > corner.spice
    { for file in $(definition_parts lna_wired.spice); do
          echo ".include $root/cells/$file"; done
      echo ".include $root/benches/supplies.spice"
      echo ".include $root/cells/lna_top_wired.spice"; } > wired.spice
    { echo ".include $SIGNOFF_NETLIST"
      for file in $(definition_parts lna.spice); do
          from_netlist "$file" || echo ".include $root/cells/$file"; done
      echo ".include $root/benches/supplies.spice"
      echo ".include $root/cells/lna_top.spice"; } > netlist.spice
}

# a deck of benches/ run in the current folder; an error line in its log fails it too
simulate() {
    local deck=$1
    PDK=ihp-sg13g2 ngspice -b "$root/benches/$deck.spice" > $deck.log 2>&1 ||
        bench_fail "ngspice failed on $deck.spice: $(grep -i -m1 'error' $deck.log || tail -1 $deck.log)"
    if grep -qi "error\|failed" $deck.log; then
        bench_fail "ngspice reported an error on $deck.spice: $(grep -i -m1 'error\|failed' $deck.log)"
    fi
}

# S21 at 2.44 GHz in both modes on the configured netlist and on the wired schematic, printed
# side by side, since the benches that stay on the wired schematic are judged by their distance
print_s21_both() {
    local circuit name value
    for circuit in netlist wired; do
        echo ".include $circuit.spice" > circuit.spice
        simulate mode_gains
        mv mode_gains.log mode_gains_$circuit.log
        for name in s21_high_db s21_low_db; do
            value=$(awk -v name=$name '$1 == name && $2 == "=" {print $3}' mode_gains_$circuit.log)
            [[ $value =~ ^-?[0-9] ]] || bench_fail "no $name on $circuit.spice"
            echo "${name%_db}_${circuit}_db = $value"
        done
    done
}
