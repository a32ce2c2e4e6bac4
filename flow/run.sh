#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then its slack and routing figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${ROMVIK_FLOW_WORK:-$root/build/flow}
stage=sky130hd/romvik_seq/base
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

cores=$(nproc)
jobs=$(( cores < 2 ? cores : 2 ))

# Fresh run, in an absolute folder because the flow runs from inside it
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}/$stage

# The flow starts in the work folder, so that nothing the tools drop lands in the sources
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$jobs" finish) >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Figures from the flow's own reports
python3 - "$work" "$stage" <<'EOF'
import json
import re
import sys
from pathlib import Path

work, stage = Path(sys.argv[1]), sys.argv[2]
logs, reports, results = (work / folder / stage for folder in ("logs", "reports", "results"))
corners = ("slow", "fast")


def fail(message):
    sys.exit(f"flow: {message}")


def read(path):
    try:
        return path.read_text()
    except OSError:
        fail(f"{path} is missing")


def metric(path, key):
    try:
        value = json.loads(read(path))[key]
    except (ValueError, KeyError):
        fail(f"{path} has no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number")
    return value


# Derates in the constraints of the final timing
sdc_path = results / "6_1_fill.sdc"
sdc = read(sdc_path)
for edge, factor in (("early", "0.95"), ("late", "1.05")):
    if not re.search(rf"^set_timing_derate -{edge} {re.escape(factor)}0*\s*$", sdc, re.M):
        fail(f"{sdc_path} has no {edge} derate of {factor}")

# Worst slack of each corner
slack_path = reports / "6_corner_slack.rpt"
slack = {}
for line in read(slack_path).splitlines():
    match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
    if not match:
        fail(f"unparsed line in {slack_path}: {line!r}")
    slack[match[1], match[2]] = float(match[3])

figures = {}
for check in ("setup", "hold"):
    for corner in corners:
        value = slack.get((corner, check))
        if value is None:
            fail(f"{slack_path} has no {check} slack at the {corner} corner")
        if abs(value) > 1e5:
            fail(f"no constrained {check} path at the {corner} corner")
    worst = min(slack[corner, check] for corner in corners)

    # The flow's metric is the worst over its corners, and must agree
    overall = metric(logs / "6_report.json", f"finish__timing__{check}__ws")
    if abs(overall - worst) > 2e-3:
        fail(f"{check} slack {worst} ns over the corners differs from the flow's {overall} ns")
    figures[check] = worst

# Detailed-route violations, counted in the report and by the router
drc_path = reports / "5_route_drc.rpt"
listed = len(re.findall(r"^violation type:", read(drc_path), re.M))
counted = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
if listed != counted:
    fail(f"{drc_path} lists {listed} violations and the router counted {counted}")

print(f"setup_slack_ns = {figures['setup']:.4f}")
print(f"hold_slack_ns = {figures['hold']:.4f}")
print(f"route_violations = {listed}")
EOF
