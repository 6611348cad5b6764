# run_deck: one ngspice deck of a command bench, in the run folder (sourced by benches/steps.sh and
# benches/model.sh, which cd into $SIGNOFF_DIR first and set ROOT_DIR to the project's root).
#
#     run_deck WHO DECK NAME     benches/DECK.sp, with $ROOT set, as NAME.sp; its log NAME.log is printed
#
# so that signoff reads its figures and any ngspice error in it. The bench fails (exit 1, WHO in the
# message) on a non-zero exit, a failed measure, an error line, or a co-simulator that did not start
# (Icarus could not open its file; d_cosim's port counts then do not match).
run_deck() {
  sed "s|\$ROOT|$ROOT_DIR|g" "$ROOT_DIR/benches/$2.sp" > "$3.sp"
  local status=0
  ngspice -b "$3.sp" > "$3.log" 2>&1 || status=$?
  cat "$3.log"
  if [ "$status" -ne 0 ]; then
    echo "$1: ngspice exited with $status on $3.sp" >&2
    exit 1
  fi
  if grep -qiE "failed!|error: measure|^error|unable to open input file|mismatched xspice/co-simulator" "$3.log"; then
    echo "$1: an error or a failed measure in $3.sp (see $3.log)" >&2
    exit 1
  fi
}
