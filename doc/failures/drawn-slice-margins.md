# Drawn slice: decision, recovery, offset and power on the extracted netlist

## What failed

With the extracted slice in every converter bench, the slice that met its rows on the schematic (10 fF on PREP and PREN, no wiring on the latch nodes) missed several of them. The figures are from `signoff sim signoff/saarl.toml decision -j 8` at every corner and from `signoff run signoff/saarl.toml -j 8`, on 2026-12-25.

| Layout and latch | PREP, XP wiring | Decision, worst | Recovery |
|---|---|---|---|
| First cut, latch of commit ec7e02f | 72 fF, 41 fF | 1.44 ns at ss_hot | no value at tt and ss_hot (vcm 1.175 V) |
| Compacted (commit 366aeeb), same latch | 56 fF, 30 fF | 1.37 ns at ss_hot | up to 1.71 ns at ss_hot |
| Compacted, latch of commit d348175 | 56 fF, 30 fF | 1.06 ns at ss_hot | no value at tt and ss_hot (vcm 0.825 V), 1.49 ns at ss_hot (vcm 1.175 V) |

In the last state the whole run gives a supply power of 7.93 mW at tt (5.42 mW for the same cells as a schematic without wiring) and a top-tap offset sigma of 6.83 mV at ss_cold.

## Cause

Decks with the extracted netlist, run by hand at ss_hot with vcm 0.825 V, show where the time goes. Without any wiring capacitor the slice decides in 0.81 ns, and the wiring adds 0.52 ns. Removing the wiring of one group of nets at a time gives 0.98 ns without XP and XN, 1.14 ns without YP and YN (the first buffer's outputs), 1.27 ns without KP and KN and 1.28 ns without PREP and PREN, against 1.33 ns with all of it. The latch nodes and the buffer node carry most of the loss. PREP to PREN coupling (12 fF) and XP to XN coupling (4.6 fF) count twice for a differential signal.

The power follows from the same wiring. The switching nets of one slice (XP, XN, YP, YN, KP, KN, the latch tail, CLK and the equalizer pulse chain EQ, EQB, EQDELAY and EQLATE, whose trunks are drawn on both sides of the axis for symmetry) hold about 190 fF. At 1.8 V and 250 MS/s that is about 0.15 mW a slice, or 2.3 mW for fifteen.

The offset is the case of design review DR12 made worse. The top tap at ss_cold has the least preamplifier gain at the decision, and 56 fF of wiring on each output, with the neutralizing devices' junctions, takes more of it.

## What was tried

- Decision. M13 and M14 from 8 to 12 um, the latch tail M17 from 4 to 6 um and the first buffer twice as wide (commit d348175). The decision went from 1.37 to 1.06 ns at ss_hot. An 8 um tail gave 1.04 ns but left Vm only 0.016 V above mid-supply at ff_cold. With 6 um it is 0.028 V there, still under the 0.1 V of the latch's design rule.
- Recovery, attempt 1. A longer PMOS (0.6 um) in the clock driver's pulse-widening stage made EQS 0.66 ns wide at tt and mended recovery at tt, but ss_hot still took 1.22 ns and the 2 mV decision at ss_cold with vcm 1.175 V failed, because the wider pulse shortens the preamplifier's time to amplify. Reverted.
- Recovery, attempt 2. Pull-downs 1.8 and 2.5 times as wide (edits of the extracted netlist, run by hand) mended tt but not ss_hot.
- Recovery, attempt 3. The equalizer's NMOS and PMOS halves 1.5 times as wide, with 2.5 times the pull-downs, took ss_hot to 1.22 ns but stopped the 2 mV decision at ss_cold (vcm 1.175 V) and at ff_cold at 300 MS/s. Not taken.
- Offset. The latch of commit d348175 gives 6.83 mV (top) and 4.72 mV (bottom) at ss_cold. The latch before it gave 5.94 mV at the bottom tap, and one top-tap search had no trip point inside +-16 mV.

## Fix

Not reached in this step. The wiring must come down first. We aim at a squarer floorplan with one compact latch block, short local nets for the equalizer pulse chain instead of full-height trunks on both sides, and PREP and PREN away from each other. The extracted targets are 30 fF on each of PREP and PREN and 12 fF on each of XP and XN. The schematic with lumped loads of that size on those nets (no coupling, latch of commit ec7e02f) decided in 0.90 to 0.95 ns at ss_hot. The rows stay in `signoff/pending` with their figures.
