#!/usr/bin/env bash
# sar through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME, platform sky130hd, flow/config.mk), then
# its figures from the flow's own reports (flow/reports.py):
#
#     SIGNOFF_DIR=FOLDER bash flow/run.sh     from the project's root (bench `flow`; `make flow`)
#
# The flow runs where it lies, with WORK_HOME = FOLDER/orfs (emptied first, so no earlier run counts), on
# two threads, to its final report. A flow error, a time-out or any report missing or unread exits 1.
set -euo pipefail
if [ -z "${SIGNOFF_DIR:-}" ] || [ ! -f flow/config.mk ]; then
  echo "usage: SIGNOFF_DIR=FOLDER bash flow/run.sh (from the project's root)" >&2
  exit 2
fi
root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$SIGNOFF_DIR"
out=$(cd "$SIGNOFF_DIR" && pwd)
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

# 20 minutes guard a run that takes about 1.5 (the router's own limit is its iteration count)
status=0
/usr/bin/time -v -o "$out/flow_time.txt" timeout 20m \
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish \
  > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -30 "$out/flow.log" >&2
  echo "flow: the stock flow exited with $status (124: time-out; see $out/flow.log)" >&2
  exit 1
fi
# the flow's CPU (its processes and their children) and wall time, not a figure
awk -F': ' '/User time/ {u=$2} /System time/ {s=$2} /Elapsed \(wall clock\)/ {n=split($2, t, ":"); w=0; for (i=1; i<=n; i++) w=w*60+t[i]}
  END {if (n == 0) exit 1; printf "flow: wall %.1f s, CPU %.1f s (user %.1f, system %.1f)\n", w, u + s, u, s}' \
  "$out/flow_time.txt" || { echo "flow: no times in $out/flow_time.txt" >&2; exit 1; }

base=sky130hd/sar/base
for f in "$work/results/$base/6_final.odb" "$work/results/$base/6_final.gds"; do
  [ -s "$f" ] || { echo "flow: the flow ended without $f" >&2; exit 1; }
done
python3 "$root/flow/reports.py" "$work/reports/$base" "$work/logs/$base" "$work/results/$base"
