#!/usr/bin/env bash
# Runs a bench made of several ngspice decks, one circuit each, in order, then its post script:
#
#     bash benches/steps.sh [--post NAME] BENCH STEP...
#
# A STEP runs benches/BENCH_STEP.sp; a STEP written OTHER:STEP runs another bench's deck,
# benches/OTHER_STEP.sp, as it is (the staircase takes the chain's steps 1 and 2: `--post stair stair
# chain:icore chain:drive main`). The post script is measure/chain.py chain_waves.txt chain_params.txt
# (chain, chain_strong), or with --post NAME measure/NAME.py NAME_waves.txt NAME_params.txt.
#
# signoff runs it from the project's root (bench `command`), once per corner, in $SIGNOFF_DIR, which holds
# header.spice (models, corner, seed, parameters) and cells.spice (the cells, demod_core extracted). Each
# step passes what the next needs in a small .inc file of .param lines that it writes in the run folder.
# Why not one deck: every instance of a deck is evaluated at every time step of every run, idle or not, so
# a search set beside the whole circuit cost 40% of the chain's time (docs/design-notes.md, "CI time").
# Each step runs through benches/run_deck.sh: its log is printed, so that signoff reads its figures and any
# ngspice error in it; a step that exits non-zero, prints an error or a failed measure fails the bench. A step's deck and log in the run folder are
# named by STEP alone (icore.sp, icore.log), so the steps of one bench take different names.
set -euo pipefail
post=chain
if [ "${1:-}" = "--post" ]; then
  post=${2:-}
  shift 2 || true
fi
if [ $# -lt 2 ] || [ -z "${SIGNOFF_DIR:-}" ] || [ -z "$post" ]; then
  echo "usage: SIGNOFF_DIR=FOLDER bash benches/steps.sh [--post NAME] BENCH STEP..." >&2
  exit 2
fi
root=$(pwd)
bench=$1
shift
if [ ! -f "$root/measure/$post.py" ]; then
  echo "$bench: no post script measure/$post.py" >&2
  exit 2
fi
ROOT_DIR=$root
source "$root/benches/run_deck.sh"
cd "$SIGNOFF_DIR"
for arg in "$@"; do
  case "$arg" in
    *:*) deck_bench=${arg%%:*}; step=${arg#*:} ;;
    *) deck_bench=$bench; step=$arg ;;
  esac
  if [ -z "$deck_bench" ] || [ -z "$step" ] || [ ! -f "$root/benches/${deck_bench}_$step.sp" ]; then
    echo "$bench: no deck benches/${deck_bench}_$step.sp for step '$arg'" >&2
    exit 2
  fi
  run_deck "$bench" "${deck_bench}_$step" "$step"
done
python3 "$root/measure/$post.py" "${post}_waves.txt" "${post}_params.txt"
