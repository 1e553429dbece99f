#!/usr/bin/env bash
# ==================================================================================================
# seq_flow.sh   Stock OpenROAD flow of the sequencer
# ==================================================================================================

set -euo pipefail

# ---- Tools and folders ---------------------------------------------------------------------------

for tool in make yosys openroad klayout python3; do
    if ! command -v "$tool" > /dev/null; then
        echo "seq_flow: $tool not found" >&2
        exit 1
    fi
done

# The flow reads its defaults with PyYAML, in PYTHON_EXE or else the system's python3.
if ! "${PYTHON_EXE:-/usr/bin/python3}" -c "import yaml" 2> /dev/null; then
    echo "seq_flow: ${PYTHON_EXE:-/usr/bin/python3} has no yaml module, which the flow needs" >&2
    exit 1
fi

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "seq_flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
    exit 1
fi

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ---- Flow ----------------------------------------------------------------------------------------
# make runs in the work folder, so nothing is written in the project or in FLOW_HOME.

flow() {
    (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        LEAWELL_ROOT="$root" \
        WORK_HOME="$work" \
        NUM_CORES=2 \
        OPENROAD_EXE="$(command -v openroad)" \
        YOSYS_EXE="$(command -v yosys)" \
        "$@")
}

# ---- Routed block and its layout check -----------------------------------------------------------
# Every run starts from synthesis, because make would otherwise keep results from an older run.

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

start=$(date +%s)
if ! flow finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "seq_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "seq_flow: flow took $(( $(date +%s) - start )) s" >&2

# ---- Figures -------------------------------------------------------------------------------------

python3 "$root/flow/flow_report.py" "$work" --corners slow,fast
