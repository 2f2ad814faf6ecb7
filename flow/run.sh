#!/usr/bin/env bash
# ============================================================================
# run.sh : stock OpenROAD flow and sign-off timing of the self-test
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Tools and kit
# ----------------------------------------------------------------------------
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold ORFS"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# the Liberty of each corner, as config.mk names it
slow_lib=$("${orfs[@]}" -s print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: //p') \
    || fail "ORFS could not read flow/config.mk"
fast_lib=$("${orfs[@]}" -s print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: //p') \
    || fail "ORFS could not read flow/config.mk"
for lib in "$slow_lib" "$fast_lib"; do
    [ -n "$lib" ] && [ -f "$lib" ] || fail "missing Liberty '$lib'"
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# ORFS skips any step whose result exists, so a run by hand starts clean.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
started=$(date +%s)
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "ORFS failed, see $work/flow.log"
fi
echo "flow: ORFS took $(( $(date +%s) - started )) s"

results=$work/results/sky130hd/selftest/base
reports=$work/reports/sky130hd/selftest/base
logs=$work/logs/sky130hd/selftest/base
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.odb" \
            "$reports/5_route_drc.rpt" "$logs/5_1_grt.json" "$logs/5_2_route.json" \
            "$logs/6_report.json"; do
    [ -f "$file" ] || fail "missing $file"
done

# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------
# The sum covers detailed-route DRC, antenna nets after repair, global-route
# violations, and the slew, capacitance and fanout violations of the final
# report. Each count must be present and agree with the DRC report.
violations=$(python3 - "$logs" "$reports/5_route_drc.rpt" <<'PY'
import json, re, sys

logs, drc_report = sys.argv[1], sys.argv[2]
wanted = {
    "5_1_grt": ["globalroute__design__violations"],
    "5_2_route": ["detailedroute__route__drc_errors",
                  "detailedroute__antenna__violating__nets"],
    "6_report": ["finish__timing__drv__max_slew",
                 "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout"],
}
total = 0
for step, keys in wanted.items():
    with open(f"{logs}/{step}.json") as handle:
        metrics = json.load(handle)
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            sys.exit(f"flow: {step}.json has no count {key}")
        print(f"flow: {key} {value}", file=sys.stderr)
        total += value
    if step == "5_2_route":
        drc_errors = metrics["detailedroute__route__drc_errors"]

with open(drc_report) as handle:
    listed = sum(1 for line in handle if re.match(r"\s*violation type:", line))
if listed != drc_errors:
    sys.exit(f"flow: the DRC report lists {listed} violations, the metrics {drc_errors}")
print(total)
PY
) || fail "the route reports could not be read"

# ----------------------------------------------------------------------------
# Timing at the slow and fast corners
# ----------------------------------------------------------------------------
# Both corners read the one SPEF that OpenRCX extracts from the routed layout.
declare -A setup hold
for corner in slow fast; do
    lib=$slow_lib
    [ "$corner" = fast ] && lib=$fast_lib
    if ! SELFTEST_RESULTS="$results" SELFTEST_CORNER="$corner" SELFTEST_LIB="$lib" \
            SELFTEST_SDC="$root/flow/constraint.sdc" \
            sta -no_splash -exit "$root/flow/sta.tcl" >"$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "OpenSTA failed at the $corner corner, see $work/sta_$corner.log"
    fi
    setup[$corner]=$(sed -n "s/^sta $corner: worst setup slack \([-0-9.]*\) ns$/\1/p" "$work/sta_$corner.log")
    hold[$corner]=$(sed -n "s/^sta $corner: worst hold slack \([-0-9.]*\) ns$/\1/p" "$work/sta_$corner.log")
    [ -n "${setup[$corner]}" ] && [ -n "${hold[$corner]}" ] || fail "no slack in $work/sta_$corner.log"
    if grep -q "^Warning\|^Error" "$work/sta_$corner.log"; then
        grep "^Warning\|^Error" "$work/sta_$corner.log" >&2
        fail "OpenSTA warned at the $corner corner"
    fi
done

echo "flow: $(( $(date +%s) - started )) s in all"
echo "violations = $violations"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
