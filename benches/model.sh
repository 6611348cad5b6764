#!/usr/bin/env bash
# The envelope model's benches: block decks fit the model's parameters at the corner (model/suwave_env.va,
# measure/model_fit.py), then the model runs with the search logic (rtl/sar.sv in Icarus, d_cosim):
#
#     SIGNOFF_DIR=FOLDER bash benches/model.sh index     bench model (row model_index): the model over the
#         16-bit index staircase, the transistor chain over its own staircase, placed on the model's edge
#         (measure/model_index.py place; benches/stair_main.sp after the chain's steps 1 and 2), and
#         index_gap_pp, each edge bracketed to 0.5 pp by a failing copy below it or no figure
#     SIGNOFF_DIR=FOLDER bash benches/model.sh records   bench model_records: the model over the 16-bit
#         staircase, the 207-bit frames over index, and the frames at the found code forced one step either
#         side (the records too long for the transistors)
#
# signoff runs it from the project's root (bench `command`), once per corner, in $SIGNOFF_DIR, which holds
# header.spice (models, corner, seed, parameters) and cells.spice (the cells, demod_core extracted).
# Each deck runs in its own ngspice process (benches/run_deck.sh); a deck that exits non-zero, prints an
# ngspice error or a failed measure fails the bench, as does a fit or a measurement that can't read its input.
set -euo pipefail
if [ -z "${SIGNOFF_DIR:-}" ] || [ $# -ne 1 ] || { [ "$1" != index ] && [ "$1" != records ]; }; then
  echo "usage: SIGNOFF_DIR=FOLDER bash benches/model.sh index|records" >&2
  exit 2
fi
mode=$1
for f in build/model/suwave_env.osdi build/model/sar.vvp; do
  [ -f "$f" ] || { echo "model: $f is missing (make model)" >&2; exit 1; }
done
# the decks name the compiled model and logic by file name alone, in the run folder: ngspice lower-cases
# d_cosim's sim_args, so a path with a capital letter in it (a clone in /tmp/ciF) does not open
cp build/model/suwave_env.osdi build/model/sar.vvp "$SIGNOFF_DIR"/
root=$(pwd)
ROOT_DIR=$root
source "$root/benches/run_deck.sh"
cd "$SIGNOFF_DIR"
fit() { python3 "$root/measure/model_fit.py" "$@"; }
model_run() {  # model_run KIND DECK: one model run (its own ngspice process), then its figures
  python3 "$root/measure/model_index.py" stim "$1" .
  run_deck model "$2" "model_$1"
  mv model_waves.txt "model_$1_waves.txt"
  python3 "$root/measure/model_index.py" read "$1" .
}

# ---- block decks at the corner, then the fit of each block's parameters
run_deck model model_fit_core core
fit core .
run_deck model model_fit_limiter limiter
fit limiter .
run_deck model model_fit_rect rect
fit rect .
run_deck model model_fit_demod demod
fit demod .

# ---- the model with the search logic, over the 16-bit staircase
model_run stair model_cosim

if [ "$mode" = index ]; then
  # ---- the transistor chain over its staircase at the corner, placed on the model's edge (stair_indices.inc;
  # its steps print the chain's own figure names: prefixed tr_ here, so that none is read as the model's)
  python3 "$root/measure/model_index.py" place .
  (cd "$root" && bash benches/steps.sh --post stair stair chain:icore chain:drive main) > tr_stair.log 2>&1 || {
    sed 's/^\([a-z_0-9]*\) = /tr_\1 = /' tr_stair.log; echo "model: the transistor staircase failed" >&2; exit 1; }
  sed 's/^\([a-z_0-9]*\) = /tr_\1 = /' tr_stair.log
  grep -E '^[a-z_0-9]+ = ' tr_stair.log | grep -E '^(index_min_pct|index_fail_pct|search_us|trim_code) ' > tr_stair_figures.txt
  python3 "$root/measure/model_index.py" gap .
else
  # ---- long frames with the logic, then at the found code forced one step either side
  model_run frames model_cosim
  code=$(sed -n 's/^trim_code = //p' model_frames_figures.txt)
  for c in $((code - 1)) $((code + 1)); do
    if [ "$c" -ge 0 ] && [ "$c" -le 15 ]; then model_run "forced_$c" model_forced; fi
  done
fi
