#!/usr/bin/env bash
set -euo pipefail

work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
cells="${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$work/netlist"

# RTL
echo "reset test: RTL"
iverilog -g2012 -o "$work/reset_rtl.vvp" rtl/tb_saarl_encoder_reset.sv rtl/saarl_encoder.sv
vvp -n "$work/reset_rtl.vvp"

# MAPPED NETLIST
# The kit's functional cell models run with zero delay, so that a sample half a nanosecond after
# a clock edge sees the settled register.
echo "reset test: netlist of rtl/synth.tcl"
# Yosys's ABC hangs with a long TMPDIR when TERM is unset, as under CI, so it gets a short one.
scratch="$(mktemp -d /tmp/saarl.XXXXXX)"
trap 'rm -rf "$scratch"' EXIT
TMPDIR="$scratch" OUT="$work/netlist" yosys -q -l "$work/netlist/synth.log" -c rtl/synth.tcl
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o "$work/reset_netlist.vvp" rtl/tb_saarl_encoder_reset.sv \
  "$work/netlist/saarl_encoder.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"
vvp -n "$work/reset_netlist.vvp"
