#!/usr/bin/env bash
set -euo pipefail

# the sweep stays on the schematic with its estimated wire loads after the core is
# drawn, so it includes the corner's header and the wired top level itself; the
# configuration's core ($SIGNOFF_NETLIST, extracted once drawn) gives the small-signal
# gain beside it, so that the sweep's distance from the drawn core is printed too
root=$PWD
bench=compression
source "$root/benches/command_bench.sh"
cd "$SIGNOFF_DIR"
write_includes
rm -f compression.txt

simulate compression
simulate compression_netlist
print_s21_both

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
