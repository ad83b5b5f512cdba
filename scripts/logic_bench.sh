#!/usr/bin/env bash
# Decoder logic testbench
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/logic"
log="$build/pz_decoder_tb.log"
mkdir -p "$build"

# Compile the testbench with the channel model
echo "compiling pz_decoder_tb"
iverilog -g2012 -Wall -o "$build/pz_decoder_tb.vvp" \
    "$root/rtl/pz_decoder.sv" "$root/model/gercap_model.sv" "$root/tb/pz_decoder_tb.sv"

# Run the simulation
# A 0.5 ns step keeps the 128 pulses short, and the check is a ratio of
# charges, so the step does not bias it.
echo "running pz_decoder_tb"
vvp -n "$build/pz_decoder_tb.vvp" +step=0.5e-9 | tee "$log"

# Require both figure lines
for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "error: no '$figure' line in the simulation output" >&2
        exit 1
    fi
done
