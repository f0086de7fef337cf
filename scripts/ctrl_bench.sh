#!/bin/bash
# The logic's bench as a sign-off command bench (no corners): compiles
# rtl/ctrl.sv with benches/ctrl_tb.sv in Icarus, runs it, and prints its
# count as figures:
#   failures  checks that failed (each also named on a "FAIL name" line)
#   checks    checks run
# A bench that does not compile, does not run or does not end on its
# "N passed, M failed" line prints no figure and exits non-zero.
set -u
dir=${SIGNOFF_DIR:-build/rtl/ctrl_bench}
mkdir -p "$dir"
iverilog -g2012 -I benches -o "$dir/ctrl_tb.vvp" rtl/ctrl.sv benches/ctrl_tb.sv \
  > "$dir/ctrl_tb.build.log" 2>&1 || { cat "$dir/ctrl_tb.build.log"; echo "ctrl_bench: compile failed"; exit 1; }
vvp -n "$dir/ctrl_tb.vvp" > "$dir/ctrl_tb.log" 2>&1
rc=$?
last=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$dir/ctrl_tb.log" | tail -n 1)
if [ $rc -ne 0 ] || [ -z "$last" ]; then
  tail -n 20 "$dir/ctrl_tb.log"
  echo "ctrl_bench: the bench did not finish (vvp exit $rc)"
  exit 1
fi
# the names of the failed checks, without their messages (which hold "=")
grep -E '^FAIL ' "$dir/ctrl_tb.log" | sed -E 's/^(FAIL [^:]*).*/\1/'
read -r npass _ nfail _ <<< "$last"
echo "failures = $nfail"
echo "checks = $((npass + nfail))"
