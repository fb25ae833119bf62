#!/usr/bin/env bash
# kt_ctrl flow bench
# stop on any error
set -euo pipefail

# find the project's root and the flow's work folder
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-build/flow}
case $work in /*) ;; *) work=$root/$work ;; esac

# run the flow (flow/run.sh) and time it
start=$(date +%s)
bash "$root/flow/run.sh" "$work"
echo "flow: ran in $(( $(date +%s) - start )) s"

# read the slacks, their corners, the route violations and the size from the flow's logs and reports
python3 - "$work/logs/sky130hd/kt_ctrl/base" "$work/reports/sky130hd/kt_ctrl/base" <<'PY'
# take the logs' and the reports' folders from the arguments
import json, math, re, sys
logs, reps = sys.argv[1:3]

# fail with a message and no figures
def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)

# read a report; fail if it cannot be read
def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        fail(f"cannot read {path}: {e.strerror}")

# Read the slacks: the metrics of the final report step (logs/.../6_report.json),
# keys finish__timing__setup__ws and finish__timing__hold__ws: worst over
# every path group and both corners, timed on the SPEF that OpenRCX
# extracted from the final route, with the SDC's derate.
try:
    m = json.loads(read(f"{logs}/6_report.json"))
except ValueError:
    fail("6_report.json is not JSON")
# read one finite number from the metrics; fail otherwise
def metric(key):
    v = m.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        fail(f"6_report.json: no number under {key}")
    return float(v)
if metric("finish__flow__errors__count") != 0:
    fail("the final report step logged errors")
setup = metric("finish__timing__setup__ws")
hold = metric("finish__timing__hold__ws")

# Find the corner of each worst slack: reports/.../6_finish.rpt, sections
# "finish report_checks -path_delay max" and "... min" (the worst path of
# each group over both corners): the "Corner:" line of the path with the
# least "slack" line, which must agree with the metric to its 2 digits.
rpt = read(f"{reps}/6_finish.rpt")
def corner(kind, ws):
    sec = re.search(r"^finish report_checks -path_delay %s\n-+\n(.*?)(?=^=====)" % kind,
                    rpt, re.M | re.S)
    if not sec:
        fail(f"6_finish.rpt: no section report_checks -path_delay {kind}")
    paths = []
    for p in re.split(r"^(?=Startpoint: )", sec.group(1), flags=re.M)[1:]:
        c = re.search(r"^Corner: (\S+)$", p, re.M)
        s = re.search(r"^\s+(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)$", p, re.M)
        if not (c and s):
            fail(f"6_finish.rpt: a {kind} path without corner or slack")
        paths.append((float(s.group(1)), c.group(1)))
    if not paths:
        fail(f"6_finish.rpt: no {kind} path")
    s, c = min(paths)
    if abs(s - ws) > 0.006:
        fail(f"6_finish.rpt: worst {kind} path slack {s} disagrees with the metric {ws}")
    return c

# Count the route violations: logs/.../5_2_route.log, the last line
# "[INFO DRT-0199]   Number of violations = N." (the end of the last
# detailed_route, after any antenna repair), checked against the count of
# "violation type:" entries in reports/.../5_route_drc.rpt, which that
# detailed_route wrote.
lines = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                   read(f"{logs}/5_2_route.log"), re.M)
if not lines:
    fail("5_2_route.log: no DRT-0199 line")
viol = int(lines[-1])
listed = len(re.findall(r"^violation type:", read(f"{reps}/5_route_drc.rpt"), re.M))
if listed != viol:
    fail(f"5_route_drc.rpt lists {listed} violations, the log {viol}")

# find both worst slacks' corners
cs, ch = corner("max", setup), corner("min", hold)

# read the size from the same metrics: cells without fillers, taps included
cells = int(metric("finish__design__instance__count"))
flops = int(metric("finish__design__instance__count__class:sequential_cell"))
area = metric("finish__design__instance__area")
die = metric("finish__design__die__area")
# print the figures
print(f"flow: worst setup at {cs}, worst hold at {ch}")
print(f"flow: {cells} cells ({flops} flops), {area:.0f} um2 of cells, die {die:.0f} um2")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {viol}")
PY
