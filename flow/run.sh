#!/bin/bash
# Control logic through the stock ORFS flow on sky130hd at 200 MHz, then route violations and the
# worst slack at the slow and the fast corner, each timed alone with a 5% derate.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"

# stock flow, synthesis to the final layout
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        PROJECT_ROOT="$root" NUM_CORES=2 synth floorplan place cts route finish \
        > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/gouvel_control/base
logs=$work/logs/sky130hd/gouvel_control/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# route violations and size from the flow's metrics
python3 - "$logs" <<'PY'
import json, sys
logs = sys.argv[1]
route = json.load(open(f"{logs}/5_2_route.json"))
final = json.load(open(f"{logs}/6_report.json"))
print(f"route_violations = {int(route['detailedroute__route__drc_errors'])}")
print(f"final layout: {final['finish__design__instance__count__stdcell']} cells, "
      f"{final['finish__design__instance__area__stdcell']:.1f} um^2 of cells, "
      f"utilisation {100 * final['finish__design__instance__utilization']:.1f}%")
PY

# one corner at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    STA_LIBERTY=$liberty STA_DATABASE=$results/6_final.odb STA_SDC=$root/flow/constraint.sdc \
        STA_SPEF=$results/6_final.spef openroad -no_init -no_splash -exit "$root/flow/sta.tcl" \
        > "$work/sta_$corner.log" 2>&1
    python3 - "$work/sta_$corner.log" "$corner" <<'PY'
import re, sys
log, corner = sys.argv[1], sys.argv[2]
text = open(log).read()
if re.search(r"^(Error|Warning|\[ERROR|\[WARNING)", text, re.M):
    sys.exit(f"{log}: errors, warnings or unconstrained paths")
slack = {}
for kind in ("max", "min"):
    found = re.findall(rf"^worst slack {kind} (-?[0-9.]+)$", text, re.M)
    if len(found) != 1:
        sys.exit(f"{log}: no worst {kind} slack")
    slack[kind] = float(found[0])
print(f"{corner}: setup {slack['max']:.3f} ns, hold {slack['min']:.3f} ns")
print(f"slack_{corner}_ns = {min(slack.values()):.3f}")
PY
done
