# Slice: wrong decision after a full-scale input

## What failed

Slice 11 (tap 1.075 V) was simulated with VIN at 1.2 V through the first decision and at 1.073 V from 1 ns after it, preamplifier and latch with an SR latch load. Without an equalizer the second decision gave the old sign at tt and at ss_cold, with 490 mV (tt) and 650 mV (ss_cold) of the old sign still on the preamplifier outputs at the second edge. The decision bench of that time, which fed EQ from an ideal pulse that a parameter (eqon) could hold low, showed the same with EQ held low: it printed no recovery_time_ns, and the expected winner fell to 0 V in both recovery cases. The bench now takes EQ from the clock driver (design-failure note on the equalizing pulse driver) and has no such switch.

## Cause

A full-scale input leaves one output near VDD: its pair device is off and its bleeder and cross-coupled device keep pushing it up. Recovery must pull that node down with the pair current less the bleeder current (5 uA) from about 130 fF, which takes several ns. The first equalizer, a transmission gate of 0.5 um devices shorting the outputs for 0.4 ns, still left 77 mV (tt) and 355 mV (ss_cold) of the old sign at the second edge. With 2 um devices tt decided correctly, but at ss_cold, after the short, the common mode sat near 1.05 V, where the NMOS half (Vgs 0.57 V) and the PMOS half (Vsg 1.05 V against |Vthp| of 1.05 V with body effect) both conduct almost nothing.

## Fix

The equalizer has wide NMOS and PMOS halves (P6, P7, each in both orientations for symmetry) and two pull-downs of about 150 uA (P8) on the outputs for the first 0.2 ns of EQ, stopped by P10 from a two-inverter delay of EQ. The pull-downs bring the common mode to where the NMOS half conducts, and the common mode settles back near its balance before the gate opens. The decision bench of that time, with an ideal 0.6 ns pulse, gave recovery times of 0.58 ns at ss_cold, 0.88 ns at ss_hot, 0.52 to 0.53 ns at tt, 0.35 ns at ff_cold and 0.60 to 0.61 ns at ff_hot. The least pulse widths that still decided correctly within 1.2 ns were about 0.5 ns at ss_cold and ss_hot (0.4 ns gives 0.76 and 1.09 ns), 0.4 ns at tt and 0.25 ns at ff_hot. A 1.0 ns pulse at ss_cold still gave 0.57 ns. The same case with the clock driver's own pulse failed at ss_cold until the driver's last stage was changed; the figures with the driver are in that note and in the README.
