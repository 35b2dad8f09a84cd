#!/bin/bash
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: flow/logic_flow.sh WORK_DIR [NETLIST]" >&2
    exit 2
fi

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "logic_flow: FLOW_HOME must name the OpenROAD flow scripts" >&2
    exit 2
fi

root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
flow_home="$(cd "$FLOW_HOME" && pwd)"
case "$work/" in
    "$flow_home"/*) echo "logic_flow: $work lies inside FLOW_HOME" >&2; exit 2 ;;
esac

# The stock flow reuses whatever results it finds, so it starts only in an empty folder.
if [ -n "$(ls -A "$work")" ]; then
    echo "logic_flow: $work is not empty" >&2
    exit 2
fi

export SEQUENCER_ROOT="$root"
export NUM_CORES="${NUM_CORES:-$(nproc)}"

# FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" \
        NUM_CORES="$NUM_CORES" finish > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "logic_flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# SIMULATED NETLIST
# NETLIST is the copy that the decks and the co-simulation read, and it must be this run's own.
final="$work/results/ihp-sg13g2/sagpulse_seq/base/6_final.v"
if [ $# -eq 2 ] && ! cmp -s "$final" "$2"; then
    echo "logic_flow: $2 differs from this run's $final" >&2
    exit 1
fi

# FIGURES
python3 "$root/flow/flow_report.py" "$work"
