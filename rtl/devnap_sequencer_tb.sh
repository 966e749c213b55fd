#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/seq_bench}
mkdir -p "$work"
log=$work/devnap_sequencer_tb.log

iverilog -g2012 -o "$work/devnap_sequencer_tb.vvp" rtl/devnap_sequencer_tb.sv rtl/devnap_sequencer.sv
vvp -n "$work/devnap_sequencer_tb.vvp" | tee "$log"

# A bench that stopped early prints no totals
for figure in failures checks; do
    if [ "$(grep -cE "^$figure = [0-9]+$" "$log")" != 1 ]; then
        echo "devnap_sequencer_tb: no single '$figure' line in $log" >&2
        exit 1
    fi
done
