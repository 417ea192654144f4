#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "${1:-build/flow}"
work=$(cd "${1:-build/flow}" && pwd)
platform=ihp-sg13g2
design=crispvector_ctrl
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base

# results left by an earlier run would pass for this one's
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
mkdir -p "$work/timing"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# the gui is compiled in, and the final report draws its pictures without a display
if ! QT_QPA_PLATFORM=offscreen make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow stopped, see $work/flow.log"
fi
[ -s "$results/6_final.odb" ] || fail "no 6_final.odb in $results"

# each corner alone, from its own library and a fresh extraction of the routed block
declare -A libraries=(
  [slow]=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=$FLOW_HOME/platforms/$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  TIMING_LIB=${libraries[$corner]} TIMING_ODB=$results/6_final.odb TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_RCX=$FLOW_HOME/platforms/$platform/rcx_patterns.rules TIMING_SPEF=$work/timing/$corner.spef \
    TIMING_REPORT=$work/timing/$corner openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$work/timing/$corner.log" 2>&1 || fail "timing at $corner stopped, see $work/timing/$corner.log"
done

python3 - "$work/timing" "$logs/5_2_route.json" "$work/reports/$platform/$design/base/5_route_drc.rpt" <<'PYTHON'
import json
import math
import re
import sys

timing, metrics_file, drc_file = sys.argv[1:4]

slack = {"setup": [], "hold": []}
for corner in ("slow", "fast"):
    text = open(f"{timing}/{corner}.log").read()
    for check in slack:
        found = re.findall(rf"^corner_{check}_slack_ns = (\S+)$", text, re.M)
        if len(found) != 1:
            sys.exit(f"flow: no {check} slack in the {corner} timing log")
        value = float(found[0])
        # no constrained path gives an infinite slack
        if not math.isfinite(value) or abs(value) > 1e3:
            sys.exit(f"flow: {check} slack at {corner} is {found[0]}, so no path was timed")
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
        slack[check].append(value)

    # an unconstrained endpoint or a missing port delay would drop its paths from the worst slack
    unchecked = open(f"{timing}/{corner}.check.rpt").read().strip()
    if unchecked:
        sys.exit(f"flow: check_setup at {corner} found unconstrained timing:\n{unchecked}")

metrics = json.load(open(metrics_file))
violations = metrics.get("detailedroute__route__drc_errors")
if not isinstance(violations, int):
    sys.exit("flow: the detailed router's drc count is missing from its metrics")
listed = len(re.findall(r"^\s*violation type:", open(drc_file).read(), re.M))
if listed != violations:
    sys.exit(f"flow: the drc report lists {listed} violations and the metrics count {violations}")

print(f"setup_slack_ns = {min(slack['setup']):.4f}")
print(f"hold_slack_ns = {min(slack['hold']):.4f}")
print(f"route_violations = {violations}")
PYTHON
