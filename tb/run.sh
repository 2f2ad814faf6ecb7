#!/usr/bin/env bash
# ============================================================================
# run.sh : compile and run the self-test bench in Icarus
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/selftest}
mkdir -p "$work"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "selftest: $tool is not installed" >&2
        exit 1
    fi
done

# Compile
iverilog -g2012 -Wall -Wno-timescale -o "$work/selftest_tb.vvp" -s selftest_tb \
    "$root/rtl/selftest.sv" "$root/tb/loop_model.sv" "$root/tb/selftest_tb.sv"

# Run
# Both figures must be printed, so that a crash or a time-out never reads as
# a clean run.
timeout 600 vvp -n "$work/selftest_tb.vvp" | tee "$work/selftest_tb.log"

for figure in failures unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$work/selftest_tb.log"; then
        echo "selftest: the bench printed no $figure" >&2
        exit 1
    fi
done
