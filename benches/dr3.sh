#!/usr/bin/env bash
# dr3: design review DR3's power-up variants of the chain (sweeps/dr3.toml, `make dr3`; not part of CI):
#
#     SIGNOFF_DIR=FOLDER bash benches/dr3.sh VARIANT
#
# writes the variant's parameters in FOLDER/dr3_variant.inc and runs the chain's steps 1 and 2 (the IP's
# own current, the drive for VRECT = vdd) and benches/chain_dr3.sp, one ngspice at a time, then
# measure/chain.py (benches/steps.sh). The variants (DR3: "a variant with the pattern 150 us after READY,
# and with 1 us and 100 us field ramps, decodes the same"):
#   base          field on in 1 us, the pattern at 60 us: the chain's own 16-bit m = 10% pattern
#   late          field on in 1 us, the pattern 150 us after READY
#   late_ramp100  field on in 100 us, the pattern 150 us after READY
#   ramp100       field on in 100 us, the pattern 20 us after READY (the chain's own gap, 60 us less READY,
#                 was 7 to 14 us at 1 mA in the first make dr3)
set -euo pipefail
if [ $# -ne 1 ] || [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "usage: SIGNOFF_DIR=FOLDER bash benches/dr3.sh base|late|late_ramp100|ramp100" >&2
  exit 2
fi
case "$1" in
  base)         p="tramp=1u fixed=1 tpat=60u tgap=0" ;;
  late)         p="tramp=1u fixed=0 tpat=0 tgap=150u" ;;
  late_ramp100) p="tramp=100u fixed=0 tpat=0 tgap=150u" ;;
  ramp100)      p="tramp=100u fixed=0 tpat=0 tgap=20u" ;;
  *) echo "dr3: no variant '$1'" >&2; exit 2 ;;
esac
mkdir -p "$SIGNOFF_DIR"
echo "* DR3 variant $1 (written by benches/dr3.sh)" > "$SIGNOFF_DIR/dr3_variant.inc"
echo ".param $p" >> "$SIGNOFF_DIR/dr3_variant.inc"
exec bash benches/steps.sh chain icore drive dr3
