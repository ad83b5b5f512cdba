#!/usr/bin/env bash
# Decoder build for d_cosim
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
build="$root/build/logic"
mkdir -p "$build"

# Compile the decoder alone
# The ivlng shim takes the ports of the first top-level module, so no
# testbench or other module may be compiled into this file.
echo "compiling pz_decoder for d_cosim"
iverilog -g2012 -Wall -s pz_decoder -o "$build/pz_decoder.vvp" \
    "$root/rtl/pz_decoder.sv"

echo "wrote $build/pz_decoder.vvp"
