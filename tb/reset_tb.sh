#!/usr/bin/env bash
# Icarus reset test of adsteer_tx (tb/reset_tb.sv). Compiles rtl/*.sv and the bench
# with iverilog -g2012 into build/rtl/reset/, runs vvp and prints the bench's
# `reset_unknowns = N` line. Exits non-zero when the compile or the run fails, when N
# is not 0, or when the line is missing.
# Usage: tb/reset_tb.sh [ROOT]   (ROOT: the tree to test, default this repository)
set -euo pipefail
root="${1:-$(cd "$(dirname "$0")/.." && pwd)}"
run="$root/build/rtl/reset"
mkdir -p "$run"
iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-vector -Wno-sensitivity-entire-array -o "$run/reset_tb.vvp" -s reset_tb \
  "$root"/rtl/prbs7.sv "$root"/rtl/pam4_map.sv "$root"/rtl/regs.sv \
  "$root"/rtl/train_seq.sv "$root"/rtl/adsteer_tx.sv "$root"/tb/reset_tb.sv
set +e
vvp -n "$run/reset_tb.vvp" >"$run/reset_tb.log" 2>&1
rc=$?
set -e
cat "$run/reset_tb.log"
line=$(grep -E '^reset_unknowns = [0-9]+$' "$run/reset_tb.log" || true)
[ -n "$line" ] || { echo "reset_tb: no reset_unknowns line" >&2; exit 1; }
[ "$rc" -eq 0 ] || exit "$rc"
[ "$line" = "reset_unknowns = 0" ] || exit 1
