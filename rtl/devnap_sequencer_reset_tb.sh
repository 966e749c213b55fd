#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/seq_reset}
mkdir -p "$work"

iverilog -g2012 -o "$work/devnap_sequencer_reset_tb.vvp" rtl/devnap_sequencer_reset_tb.sv rtl/devnap_sequencer.sv

# Each SETTLE value needs a fresh start from unknown registers
total=0
for settle in 0 1 2 3; do
    log=$work/devnap_sequencer_reset_tb.$settle.log
    vvp -n "$work/devnap_sequencer_reset_tb.vvp" "+settle=$settle" > "$log"
    grep -v -E "^unknowns = |\\\$finish called" "$log" || true
    lines=$(grep -E "^unknowns = [0-9]+$" "$log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "devnap_sequencer_reset_tb: no single 'unknowns' line in $log" >&2
        exit 1
    fi
    total=$((total + ${lines#unknowns = }))
done
echo "unknowns = $total"
