# Latch: metastable level below mid-supply

## What failed

The first latch (M13, M14 at 2/0.4 um, a 1/0.15 um tail, eight M9 units, no keepers) settled at Vm = 0.71 V at ss_cold, 0.80 V at tt and 0.84 V at ff_cold, 0.1 to 0.15 V under mid-supply (operating point with CLK high and both inputs at the preamplifier's output level). In a slice transient at tt, both outputs crossed mid-supply and the decision read 0.14 ns for any input.

## Cause

At ss_cold, |Vthp| of M11 is 0.91 V, so with Vm at 0.91 V (mid-supply plus 0.1 V) M11 has 0.71 V across it and carries almost nothing. The only pull-up left at Vm is M9, a copy of the small load current, while the tail and M13 pull down with most of VDD on their gates. Weakening the tail raised Vm but slowed the decision to 0.7 ns at ss_cold and 1.4 ns at ss_hot, because the tail then limits the current all the way down.

## Fix

Two PMOS keepers (L4) hold the latch nodes up. Each is gated by a small inverter of its own node (L9) that switches 0.13 to 0.15 V under the first buffer inverter (0.63 V at ss_cold), so it is fully on at Vm and turns off once its side has lost. They carry no current in reset or after the decision and add a pull-up at Vm that M11 cannot give at ss_cold. Their current falls with temperature and rises with VDD, against the drift of the NMOS side. Gates at VSS gave the same Vm but cost 140 uW a slice, because the losing side's keeper then conducted until the reset. Gating from the mid-supply buffer instead weakened the keepers at Vm and, with keepers of 2/0.3 um, let Vm collapse below mid-supply at ff_cold. The tail stays strong. The decision bench now gives Vm 0.15 to 0.34 V above mid-supply over the five corners and decision times of 0.34 to 0.84 ns.
