#!/usr/bin/env bash
set -euo pipefail

# the high-gain fit and the low-gain two tones stay on the schematic with its estimated wire
# loads whatever layout the core has, while S21 and NF of both modes, which the model is
# judged against and which give the low-gain a1, come from $SIGNOFF_NETLIST
root=$PWD
bench=model
source "$root/benches/command_bench.sh"

for tool in ngspice iverilog vvp python3; do
    command -v $tool > /dev/null || bench_fail "$tool is not on PATH"
done

# the low-gain a3 has no fallback value, so a missing two-tone measure stops the bench
[ -f "$root/measure/two_tone.py" ] ||
    bench_fail "measure/two_tone.py is missing, so the low-gain a3 can't be fitted"

cd "$SIGNOFF_DIR"
write_includes
rm -f timing.spice bias_step.txt model_levels.txt model_ac.txt noise_in.txt lna_model.params \
    lna_model_tb.vvp lna_model_tb.log model_ac_low.txt noise_in_low.txt tone_level.spice \
    two_tone_low.txt two_tone_low.log two_tone_low.err
print_s21_both

measure() {
    (cd "$root" && python3 -m measure.model_fit "$@") || exit 1
}

figure() {
    local value
    value=$(echo "$2" | awk -v name="$1" '$1 == name && $2 == "=" {print $3}')
    [ -n "$value" ] || bench_fail "no $1 from the measurement"
    echo "$value"
}

# bias network's time constant, then five of them before each level's record
simulate model_step
figures=$(measure step --file "$SIGNOFF_DIR/bias_step.txt")
echo "$figures"
hold=$(figure hold_ns "$figures")
[[ $hold =~ ^[0-9]+$ ]] || bench_fail "hold_ns = $hold is not whole nanoseconds"
echo ".csparam hold = ${hold}e-9" > timing.spice

# compression levels, then S21 and noise in both modes
simulate model_compression
simulate model_small_signal

# low-gain intercept from two tones, each at tone_dbm of available power
tone_dbm=-10
echo ".param tone_dbm = $tone_dbm" > tone_level.spice
simulate model_two_tone_low
(cd "$root" && python3 -m measure.two_tone --file "$SIGNOFF_DIR/two_tone_low.txt" --pin $tone_dbm \
    --shift) > two_tone_low.log 2> two_tone_low.err ||
    bench_fail "measure.two_tone failed: $(head -1 two_tone_low.err)"

measure fit --levels "$SIGNOFF_DIR/model_levels.txt" --ac "$SIGNOFF_DIR/model_ac.txt" \
    --noise "$SIGNOFF_DIR/noise_in.txt" --temp "$SIGNOFF_TEMP" --corner "$SIGNOFF_CORNER" \
    --params "$SIGNOFF_DIR/lna_model.params" --ac-low "$SIGNOFF_DIR/model_ac_low.txt" \
    --noise-low "$SIGNOFF_DIR/noise_in_low.txt" --two-tone-low "$SIGNOFF_DIR/two_tone_low.log"

# model testbench on the fitted parameters
for file in model/lna_model.sv model/lna_model_tb.sv; do
    [ -f "$root/$file" ] || bench_fail "$file is missing"
done
iverilog -g2012 -o lna_model_tb.vvp "$root/model/lna_model.sv" "$root/model/lna_model_tb.sv" \
    > iverilog.log 2>&1 || bench_fail "iverilog failed: $(head -1 iverilog.log)"
status=0
timeout 300 vvp -n lna_model_tb.vvp +params=lna_model.params > lna_model_tb.log 2>&1 || status=$?
if [ $status -ne 0 ]; then
    reason=$(grep -m1 "^lna_model_tb: FAIL" lna_model_tb.log || tail -1 lna_model_tb.log)
    bench_fail "the model testbench exited with status $status: $reason"
fi
measure testbench --log "$SIGNOFF_DIR/lna_model_tb.log" --ac "$SIGNOFF_DIR/model_ac.txt" \
    --ac-low "$SIGNOFF_DIR/model_ac_low.txt"
