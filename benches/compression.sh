#!/usr/bin/env bash
set -euo pipefail

# the sweep stays on the schematic with its estimated wire loads after the core is
# drawn, so it includes the corner's header and the wired top level itself; the
# configuration's core ($SIGNOFF_NETLIST, extracted once drawn) gives the small-signal
# gain beside it, so that the sweep's distance from the drawn core is printed too
root=$PWD
cd "$SIGNOFF_DIR"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
{ cat "$SIGNOFF_HEADER"; echo ".option reltol=1e-4"; } > corner.spice
{ for file in cells/lna_core_wired.spice cells/tfd_transformer.spice cells/tank_inductor.spice benches/supplies.spice; do
      echo ".include $root/$file"; done; } > wired.spice
{ echo ".include $SIGNOFF_NETLIST"; echo ".include $root/cells/tfd_transformer.spice"
  echo ".include $root/cells/tank_inductor.spice"; echo ".include $root/benches/supplies.spice"; } > netlist.spice
rm -f compression.txt

for deck in compression compression_netlist; do
    PDK=ihp-sg13g2 ngspice -b "$root/benches/$deck.spice" > $deck.log 2>&1 || {
        tail -5 $deck.log >&2; echo "compression: ngspice failed on $deck.spice" >&2; exit 1; }
    if grep -qi "error\|failed" $deck.log; then
        grep -i "error\|failed" $deck.log | head -5 >&2
        echo "compression: ngspice reported an error on $deck.spice" >&2; exit 1
    fi
done

line=$(grep -E "^gain +=" compression_netlist.log | tail -1)
[ -n "$line" ] || { echo "compression: no gain in compression_netlist.log" >&2; exit 1; }
echo "gain_netlist_db = $(echo "$line" | awk '{print $3}')"

# the buffer's emitter and the tank swing at -18 dBm, printed by the deck's measures
for name in q6_emitter_min_v tank_swing_v; do
    line=$(grep -E "^$name +=" compression.log | tail -1)
    [ -n "$line" ] || { echo "compression: no $name in compression.log" >&2; exit 1; }
    echo "$name = $(echo "$line" | awk '{print $3}')"
done

cd "$root"
python3 -m measure.compression --file "$SIGNOFF_DIR/compression.txt"
