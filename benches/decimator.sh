#!/usr/bin/env bash
# Decimator testbench
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
bits="$root/tests/cases/modulator_bits.txt"
for file in "$root/rtl/decimator.sv" "$root/benches/decimator_tb.sv" "$bits"; do
  [[ -f $file ]] || { echo "missing $file"; exit 1; }
done
cd "$run"

# Compile
echo "compiling the decimator testbench"
iverilog -g2012 -Wall -Wno-timescale -o decimator_tb.vvp "$root/benches/decimator_tb.sv" "$root/rtl/decimator.sv"

# Simulate
echo "simulating"
vvp -n decimator_tb.vvp +bits="$bits" | tee decimator_tb.log

# Both figures must be printed exactly once
for name in failures unknown_outputs; do
  count=$(grep -c "^$name = [0-9][0-9]*$" decimator_tb.log || true)
  if [[ $count != 1 ]]; then
    echo "the testbench printed $name $count times, expected once"
    exit 1
  fi
done
