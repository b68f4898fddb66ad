#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
log=$work/flow.log

flow_home=${FLOW_HOME:-/opt/orfs/flow}
if [[ ! -f $flow_home/Makefile ]]; then
  echo "flow: no OpenROAD-flow-scripts Makefile in $flow_home (set FLOW_HOME)" >&2
  exit 1
fi
rm -rf "$work"
mkdir -p "$work"

# RTL TO ROUTED LAYOUT
# The flow's own output stays in its log, because signoff reads every 'name = value' line printed here.
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish >"$log" 2>&1; then
  echo "flow: the OpenROAD flow stopped, see $log" >&2
  grep -m 5 -E '^\[?ERROR|^Error' "$log" >&2 || true
  exit 1
fi
echo "flow: synthesis to final report took $(( $(date +%s) - start )) s, work in $work"

# FIGURES
# Metrics of the detailed router and of the final report, which times the routed and extracted
# layout at both corners and keeps the worst.
python3 - "$work/logs/ihp-sg13g2/control/base" <<'EOF'
import json
import math
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = [
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors", "{:.0f}"),
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws", "{:.4f}"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws", "{:.4f}"),
]
missing = []
for name, report, key, form in figures:
    try:
        value = json.loads((logs / report).read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        missing.append(f"{report}: no {key} ({error.__class__.__name__})")
        continue
    # OpenSTA gives 1e30 where no path was timed.
    if not isinstance(value, (int, float)) or not math.isfinite(value) or abs(value) >= 1e29:
        missing.append(f"{report}: {key} is {value!r}")
        continue
    print(f"{name} = {form.format(value)}")
if missing:
    sys.exit("flow: figures missing: " + "; ".join(missing))
EOF
