#!/usr/bin/env bash
# ==================================================================================================
# seq_tb.sh   Icarus run of the sequencer testbench
# ==================================================================================================

set -euo pipefail

# ---- Tools and folders ---------------------------------------------------------------------------

for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "seq_tb: $tool not found" >&2
        exit 1
    fi
done

root=$(pwd)
work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

# ---- Compile and run -----------------------------------------------------------------------------

iverilog -g2012 -o "$work/seq_tb.vvp" "$root/rtl/seq.sv" "$root/tests/seq_tb.sv"

vvp -n "$work/seq_tb.vvp" > "$work/seq_tb.log" 2>&1 || {
    cat "$work/seq_tb.log" >&2
    echo "seq_tb: vvp failed" >&2
    exit 1
}

# ---- Result --------------------------------------------------------------------------------------

grep '^FAIL' "$work/seq_tb.log" >&2 || true

count=$(grep -c '^failures = [0-9][0-9]*$' "$work/seq_tb.log" || true)
if [ "$count" != 1 ]; then
    echo "seq_tb: expected one 'failures = N' line in $work/seq_tb.log, found $count" >&2
    exit 1
fi

grep '^failures = [0-9][0-9]*$' "$work/seq_tb.log"
