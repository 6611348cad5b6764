#!/usr/bin/env bash
# The logic bench (rows logic_bench and logic_reset): rtl/sar.sv in Icarus, with its two benches.
#
#     bash benches/logic.sh          from the project's root; works in $SIGNOFF_DIR, else build/logic
#
# tb/sar_tb.sv (the self-checking bench, cases from tests/cases/sar_cases.txt) prints "failures = N";
# tb/sar_reset_tb.sv (the reset test) prints "unknown_outputs = N". Both use fixed seeds. Each is compiled
# with iverilog -g2012 -Wall: a compile error, or any message but the one let through below, fails the
# bench; so does a run that exits non-zero (a case list that does not parse, an incomplete reset test) or
# that does not print its figure exactly once. Each log is printed, so that signoff reads the figures.
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$dir"

# The one message let through: Icarus does not check `unique case` (rtl/sar.sv, the state machine), whose
# three states are all listed with a default, so the check it leaves out cannot fire.
allowed='^rtl/sar\.sv:[0-9]+: vvp\.tgt sorry: Case unique/unique0 qualities are ignored\.$'

# compile NAME TOP: rtl/sar.sv with tb/NAME.sv into $dir/NAME.vvp
compile() {
  local name=$1 top=$2 status=0
  iverilog -g2012 -Wall -o "$dir/$name.vvp" -s "$top" rtl/sar.sv "tb/$name.sv" > "$dir/$name.compile.log" 2>&1 \
    || status=$?
  if [ "$status" -ne 0 ]; then
    cat "$dir/$name.compile.log"
    echo "logic: iverilog exited with $status on tb/$name.sv" >&2
    exit 1
  fi
  if grep -v -E "$allowed" "$dir/$name.compile.log" | grep -q .; then
    cat "$dir/$name.compile.log"
    echo "logic: iverilog warned on tb/$name.sv (above; only the unique-case message is let through)" >&2
    exit 1
  fi
}

# run NAME FIGURE [PLUSARGS...]: vvp in $dir, its log printed; exactly one line "FIGURE = N"
run() {
  local name=$1 figure=$2 status=0
  shift 2
  (cd "$dir" && vvp -n "$name.vvp" "$@") > "$dir/$name.log" 2>&1 || status=$?
  cat "$dir/$name.log"
  if [ "$status" -ne 0 ]; then
    echo "logic: vvp exited with $status on tb/$name.sv (see $dir/$name.log)" >&2
    exit 1
  fi
  if [ "$(grep -c -E "^$figure = [0-9]+$" "$dir/$name.log")" -ne 1 ]; then
    echo "logic: tb/$name.sv did not print \"$figure = N\" exactly once (see $dir/$name.log)" >&2
    exit 1
  fi
}

compile sar_tb sar_tb
compile sar_reset_tb sar_reset_tb
run sar_tb failures "+cases=$root/tests/cases/sar_cases.txt"
run sar_reset_tb unknown_outputs
