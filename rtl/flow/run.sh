#!/usr/bin/env bash
set -euo pipefail

root="$(pwd)"
work="$(realpath -m "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}")/flow"

# TOOLS
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
[ -d "${PDK_ROOT:?PDK_ROOT is not set}/sky130A" ] || { echo "flow: no sky130A under $PDK_ROOT" >&2; exit 1; }
for tool in yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work/netlist" "$work/home"

# KLayout, Yosys and Qt write settings and caches under HOME and TMPDIR, so each run gets its own.
# TMPDIR stays short, because Yosys's ABC hangs with a long one when TERM is unset, as under CI.
scratch="$(mktemp -d /tmp/saarl.XXXXXX)"
trap 'rm -rf "$scratch"' EXIT
export HOME="$work/home" TMPDIR="$scratch"

# NETLIST
OUT="$work/netlist" yosys -q -l "$work/netlist/synth.log" -c rtl/synth.tcl

# PLACE AND ROUTE
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/rtl/flow/config.mk" WORK_HOME="$work" NUM_CORES=3 \
    > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "flow: make stopped, log in $work/flow.log" >&2
  exit 1
fi

# FIGURES
python3 -m saarl.flow_report "$work"
