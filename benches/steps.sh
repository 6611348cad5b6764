#!/usr/bin/env bash
# Runs a bench made of several ngspice decks, one circuit each, in order, then measure/chain.py:
#
#     bash benches/steps.sh BENCH STEP...     runs benches/BENCH_STEP.sp for each STEP
#
# signoff runs it from the project's root (bench `command`), once per corner, in $SIGNOFF_DIR, which holds
# header.spice (models, corner, seed, parameters) and cells.spice (the cells, demod_core extracted). Each
# step passes what the next needs in a small .inc file of .param lines that it writes in the run folder.
# Why not one deck: every instance of a deck is evaluated at every time step of every run, idle or not, so
# a search set beside the whole circuit cost 40% of the chain's time (docs/design-notes.md, "CI time").
# Each step's log is printed, so that signoff reads its figures and any ngspice error in it; a step that
# exits non-zero or prints a failed measure fails the bench.
set -euo pipefail
if [ $# -lt 2 ] || [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "usage: SIGNOFF_DIR=FOLDER bash benches/steps.sh BENCH STEP..." >&2
  exit 2
fi
root=$(pwd)
bench=$1
shift
cd "$SIGNOFF_DIR"
for step in "$@"; do
  sed "s|\$ROOT|$root|g" "$root/benches/${bench}_$step.sp" > "$step.sp"
  status=0
  ngspice -b "$step.sp" > "$step.log" 2>&1 || status=$?
  cat "$step.log"
  if [ "$status" -ne 0 ]; then
    echo "$bench: ngspice exited with $status on $step.sp" >&2
    exit 1
  fi
  if grep -qiE "failed!|error: measure" "$step.log"; then
    echo "$bench: a measure failed in $step.sp (see $step.log)" >&2
    exit 1
  fi
done
python3 "$root/measure/chain.py" chain_waves.txt chain_params.txt
