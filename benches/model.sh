#!/usr/bin/env bash
set -euo pipefail

# the fit stays on the schematic with its estimated wire loads whatever layout the core
# has, while S21 and NF, which the model is judged against, come from $SIGNOFF_NETLIST
root=$PWD

fail() {
    echo "model: $*" >&2
    exit 1
}

for tool in ngspice iverilog vvp python3; do
    command -v $tool > /dev/null || fail "$tool is not on PATH"
done

cd "$SIGNOFF_DIR"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" .
{ cat "$SIGNOFF_HEADER"; echo ".option reltol=1e-4"; } > corner.spice
{ for file in cells/lna_core_wired.spice cells/tfd_transformer.spice cells/tank_inductor.spice benches/supplies.spice; do
      echo ".include $root/$file"; done; } > wired.spice
{ echo ".include $SIGNOFF_NETLIST"; echo ".include $root/cells/tfd_transformer.spice"
  echo ".include $root/cells/tank_inductor.spice"; echo ".include $root/benches/supplies.spice"; } > netlist.spice
rm -f timing.spice bias_step.txt model_levels.txt model_ac.txt noise_in.txt lna_model.params \
    lna_model_tb.vvp lna_model_tb.log

simulate() {
    local deck=$1
    PDK=ihp-sg13g2 ngspice -b "$root/benches/$deck.spice" > $deck.log 2>&1 ||
        fail "ngspice failed on $deck.spice: $(grep -i -m1 'error' $deck.log || tail -1 $deck.log)"
    if grep -qi "error\|failed" $deck.log; then
        fail "ngspice reported an error on $deck.spice: $(grep -i -m1 'error\|failed' $deck.log)"
    fi
}

measure() {
    (cd "$root" && python3 -m measure.model_fit "$@") || exit 1
}

figure() {
    local value
    value=$(echo "$2" | awk -v name="$1" '$1 == name && $2 == "=" {print $3}')
    [ -n "$value" ] || fail "no $1 from the measurement"
    echo "$value"
}

# bias network's time constant, then five of them before each level's record
simulate model_step
figures=$(measure step --file "$SIGNOFF_DIR/bias_step.txt")
echo "$figures"
hold=$(figure hold_ns "$figures")
[[ $hold =~ ^[0-9]+$ ]] || fail "hold_ns = $hold is not whole nanoseconds"
echo ".csparam hold = ${hold}e-9" > timing.spice

# compression levels, S21 and noise
simulate model_compression
simulate model_small_signal
measure fit --levels "$SIGNOFF_DIR/model_levels.txt" --ac "$SIGNOFF_DIR/model_ac.txt" \
    --noise "$SIGNOFF_DIR/noise_in.txt" --temp "$SIGNOFF_TEMP" --corner "$SIGNOFF_CORNER" \
    --params "$SIGNOFF_DIR/lna_model.params"

# model testbench on the fitted parameters
for file in model/lna_model.sv model/lna_model_tb.sv; do
    [ -f "$root/$file" ] || fail "$file is missing"
done
iverilog -g2012 -o lna_model_tb.vvp "$root/model/lna_model.sv" "$root/model/lna_model_tb.sv" \
    > iverilog.log 2>&1 || fail "iverilog failed: $(head -1 iverilog.log)"
status=0
timeout 300 vvp -n lna_model_tb.vvp +params=lna_model.params > lna_model_tb.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
    reason=$(grep -m1 "^lna_model_tb: FAIL" lna_model_tb.log || tail -1 lna_model_tb.log)
    fail "the model testbench exited with status $status: $reason"
fi
measure testbench --log "$SIGNOFF_DIR/lna_model_tb.log" --ac "$SIGNOFF_DIR/model_ac.txt"
