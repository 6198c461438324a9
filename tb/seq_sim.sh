#!/bin/bash
# -----------------------------------------------------------------------------
# seq_sim.sh  compiles and runs one sequencer bench in Icarus
# -----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=${1:?usage: seq_sim.sh seq_bench|seq_decision|seq_reset}
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/$bench")

# sources
model=(rtl/seq.sv model/nutgbandamp_model.sv model/teststate.sv)
case $bench in
  seq_bench)    top=seq_tb;       sources=(tb/seq_tb.sv "${model[@]}");  plusargs=()
                figure=failures ;;
  seq_decision) top=seq_tb;       sources=(tb/seq_tb.sv "${model[@]}");  plusargs=(+decision)
                figure=failures ;;
  seq_reset)    top=seq_reset_tb; sources=(tb/seq_reset_tb.sv rtl/seq.sv); plusargs=()
                figure=unknown_outputs ;;
  *)            echo "seq_sim: unknown bench $bench" >&2; exit 2 ;;
esac

mkdir -p "$work"
cd "$root"
iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "${sources[@]}"

# A run that ends without its figure has crashed or was cut short.
vvp -n "$work/$top.vvp" "${plusargs[@]}" | tee "$work/$bench.log"
grep -Eq "^$figure = [0-9]+$" "$work/$bench.log" || {
  echo "seq_sim: $bench printed no $figure" >&2
  exit 1
}
