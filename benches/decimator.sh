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

# Simulate each start, enable low first and then the power-ups with enable already high
total_failures=0
total_unknown=0
for start in enable_low enable_high enable_high_released; do
  echo "simulating the start $start"
  log=decimator_tb_$start.log
  vvp -n decimator_tb.vvp +bits="$bits" +start="$start" >"$log"
  grep -v -E '^(failures|unknown_outputs) = ' "$log" || true

  # Both figures must be printed exactly once
  for name in failures unknown_outputs; do
    count=$(grep -c "^$name = [0-9][0-9]*$" "$log" || true)
    if [[ $count != 1 ]]; then
      echo "the start $start printed $name $count times, expected once"
      exit 1
    fi
  done
  failures=$(sed -n 's/^failures = //p' "$log")
  unknown=$(sed -n 's/^unknown_outputs = //p' "$log")
  echo "start $start: $failures failures, $unknown unknown outputs"
  total_failures=$((total_failures + failures))
  total_unknown=$((total_unknown + unknown))
done

# Figures over every start
echo "failures = $total_failures"
echo "unknown_outputs = $total_unknown"
