#!/bin/bash
# -----------------------------------------------------------------------------
# seq_flow.sh  stock OpenROAD flow of the sequencer
# -----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/seq_flow")
: "${FLOW_HOME:?FLOW_HOME is not set}"

rm -rf "$work"
mkdir -p "$work"

# flow
# The flow's own make lvs fails as installed, so the script stops at its
# KLayout DRC and the routed sequencer has no LVS here.
flow() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/seq.mk" PROJECT_ROOT="$root" \
    WORK_HOME="$work" NUM_CORES=2 "$@" >> "$work/flow.log" 2>&1 || {
      tail -30 "$work/flow.log"
      echo "seq_flow: make $* failed, see $work/flow.log" >&2
      exit 1
    }
}

reports=$work/reports/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base

flow all

# KLayout DRC
# The deck's density rules are global or per 800 um window of a chip and are
# met after the chip's fill, so they are counted apart. A second pass with
# densityRules=false gives the markers that count.
flow drc
mv "$reports/6_drc.lyrdb" "$reports/6_drc_density.lyrdb"
mv "$reports/6_drc_count.rpt" "$reports/6_drc_density_count.rpt"
flow drc KLAYOUT_CMD="$(command -v klayout) -rd densityRules=false"

# figures
python3 "$root/flow/seq_figures.py" "$reports" "$logs"
