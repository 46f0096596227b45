# sourced by the command benches from inside $SIGNOFF_DIR, with root and bench set

bench_fail() {
    echo "$bench: $*" >&2
    exit 1
}

# corner header, then the top level composed on the wired schematic and on the configured
# core, each as one include file with its instance lines at the deck's top level
write_includes() {
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
    { cat "$SIGNOFF_HEADER"; echo ".option reltol=1e-4"; } > corner.spice
    local parts="cells/gain_switch.spice cells/lna_core_routes.spice cells/tfd_transformer.spice cells/tank_inductor.spice benches/supplies.spice"
    { for file in cells/lna_core_wired.spice $parts cells/lna_top_wired.spice; do
          echo ".include $root/$file"; done; } > wired.spice
    { echo ".include $SIGNOFF_NETLIST"
      for file in $parts cells/lna_top.spice; do
          echo ".include $root/$file"; done; } > netlist.spice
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
