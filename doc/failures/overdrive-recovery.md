# Slice: wrong decision after a full-scale input

## What failed

Slice 11 (tap 1.075 V) was simulated with VIN at 1.2 V through the first decision and at 1.073 V from 1 ns after it, preamplifier and latch with an SR latch load. Without an equalizer the second decision gave the old sign at tt and at ss_cold, with 490 mV (tt) and 650 mV (ss_cold) of the old sign still on the preamplifier outputs at the second edge. The decision bench shows the same with EQ held low:

    signoff sim signoff/saarl.toml decision --corner tt --at vcm=0.825 --at eqon=0

which prints no recovery_time_ns (the expected winner falls to 0 V in both recovery cases).

## Cause

A full-scale input leaves one output near VDD: its pair device is off and its bleeder and cross-coupled device keep pushing it up. Recovery must pull that node down with the pair current less the bleeder current (5 uA) from about 130 fF, which takes several ns. The first equalizer, a transmission gate of 0.5 um devices shorting the outputs for 0.4 ns, still left 77 mV (tt) and 355 mV (ss_cold) of the old sign at the second edge. With 2 um devices tt decided correctly, but at ss_cold, after the short, the common mode sat near 1.05 V, where the NMOS half (Vgs 0.57 V) and the PMOS half (Vsg 1.05 V against |Vthp| of 1.05 V with body effect) both conduct almost nothing.

## Fix

The equalizer has wide NMOS and PMOS halves (P6, P7, each in both orientations for symmetry) and two pull-downs of about 150 uA (P8) on the outputs for the first 0.2 ns of EQ, stopped by P10 from a two-inverter delay of EQ. The pull-downs bring the common mode to where the NMOS half conducts, and the common mode settles back near its balance before the gate opens. The decision bench with a 0.6 ns pulse gives recovery times of 0.58 ns at ss_cold, 0.88 ns at ss_hot, 0.52 to 0.53 ns at tt, 0.35 ns at ff_cold and 0.60 to 0.61 ns at ff_hot. The least pulse widths that still decide correctly within 1.2 ns are about 0.5 ns at ss_cold and ss_hot (0.4 ns gives 0.76 and 1.09 ns), 0.4 ns at tt and 0.25 ns at ff_hot. A 1.0 ns pulse at ss_cold still gives 0.57 ns.
