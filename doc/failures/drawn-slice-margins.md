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

## Second pass: the equalizer redrawn

### Change

The two equalizer halves left the band of the pulse chain. Each is now one row of three fingers whose columns run PREP PREN PREP PREN, so the row looks the same from either side of the slice axis and PREP and PREN leave it on short tracks. In the band, their tracks had run the band's whole width over the chain's stubs, about 15 fF of each output's 56 fF (found by extracting the layout with each track labelled apart). A first row of two fingers (PREP PREN PREP) left PREP 2.9 fF heavier than PREN, hence three. The halves are 1.5 times wider than before (12 um NMOS, 24 um PMOS), and the EQB inverter 1.5 times wider (3 and 1.5 um).

| Net (fF, sum of every capacitor in the extracted netlist) | Before | Equalizer rows, old widths | Now |
|---|---|---|---|
| PREP, PREN | 55.7, 55.6 | 48.5, 48.4 | 51.4, 51.3 |
| EQ, EQB | 20.5, 21.8 | 16.8, 17.1 | 17.6, 18.9 |
| EQDELAY, EQLATE | 20.1, 19.9 | 13.8, 14.1 | 14.6, 14.7 |
| Area | 2420 um2 | 2467 um2 | 2571 um2 |

### Recovery

Hand runs of the ss_hot decision deck (vcm 0.825 V, extracted netlist edited per line) showed where the recovery time goes. For 2 mV at the input the preamplifier gives only about 5 mV at the latch when CLK rises, and after a full-scale cycle 1.5 to 3.7 mV of the old sign were still on its outputs when EQS ended.

| Variant of the redrawn slice, ss_hot, vcm 0.825 V | Decision | Recovery |
|---|---|---|
| Old equalizer widths | 1.059 ns | 1.338 ns |
| Pull-downs 0.6 um wide | 1.071 ns | 1.230 ns |
| Equalizer 1.5 times wider | 1.084 ns | 1.177 ns |
| Equalizer twice as wide | 1.097 ns | 1.167 ns |
| Equalizer 1.5 times wider, EQB inverter 1.5 times wider | 1.091 ns | 1.165 ns |

We took the last one. `signoff run signoff/saarl.toml -j 8` on commit 9c1eea0 (2026-12-25) then met overdrive_recovery at every corner, worst 1.176 ns at ss_hot with vcm 1.175 V, and decision_time, worst 1.091 ns at ss_hot. Those benches still drove CLKS and EQS with the other slices' schematic pin loads. With the extracted slice's loads and a stronger CLKS stage the recovery case takes 1.225 ns at ss_hot and misses again (design-failure note on the bench slice loads). A weaker pull-down leaves the common mode nearer its balance but slows the decision, since M9 and M10 then carry less current.

### Offset

The same run gave sigmas of 4.0 to 4.9 mV at the bottom tap and 4.6 to 5.8 mV at the top tap at the other corners, 5.95 mV at the bottom tap at ss_cold, and no trip point inside +-16 mV for two top-tap samples at ss_cold. The CI run of commit 165d1e6 had given 2.4 to 3.4 mV at the other corners. The cause is the mismatch draw, not the redraw. Each added device shifts every later draw, and one seed gives the same pattern at every corner, so the five corners move together.

- The ss_cold offsets of the first redraw, rerun with three extra devices ahead of the slice to shift every draw, gave 6.3 mV at both taps. The layout before the redraw, rerun the same way, gave 6.6 mV at the bottom tap and 8.2 mV at the top tap (two samples with no trip point).
- On the same draws (the run folders of that run, extracted netlist edited per line), the equalizer's widths, its mismatch, 7 fF more on PREP and PREN, and more wiring on the pulse chain each moved a sample's trip points by at most 0.1 mV.

Per-group sensitivity on the extracted slice at tt (mismatch off, a 10 mV source in series with the gates of one side of one group, both taps found by the offset bench's search). The share is the sensitivity times the kit's threshold sigma of one side times the square root of 2.

| Group | Offset per mV | Share |
|---|---|---|
| Diode loads (P3) | 0.28 | 2.7 mV |
| Cross-coupled loads (P4) | 0.17 | 2.1 mV |
| M13, M14 (L3) | 0.69 (0.61 at the top tap) | 2.0 mV |
| Input pair (P1) | 1.00 | 1.7 mV |
| M9, M10 (L1) | 0.31 | 1.3 mV |
| Bleeders (P5) | 0.30 | 0.8 mV |
| Keepers (L4) | 0.09 | 0.8 mV |
| M11, M12, first buffer, keeper turn-off | 0.00 | |

The sum in quadrature is 4.7 mV at tt, against 3.1 mV on the schematic with 10 fF on PREP and PREN. The loads and M13 and M14 count nearly twice as much as on the schematic, because the wired outputs reach their balance later and the preamplifier has less gain at the decision.

Variants run on the 30 draws of that run, so that each compares with the same samples (bottom and top sigma):

| Variant | tt | ss_cold |
|---|---|---|
| As drawn | 4.46, 5.44 mV | 5.95 mV, two samples without a value |
| Pull-downs 0.6 um wide | 4.29, 5.12 mV | not run |
| Loads 1.5 times wider and longer | 3.54, 4.26 mV | 4.96 mV, 17 samples without a value |
| Loads twice as wide and long | 3.29, 3.81 mV | not run |
| Loads twice as wide | 4.91, 5.74 mV | 7.36, 7.84 mV |

Longer loads take a larger Vsg, and at the top tap at ss_cold the pair then loses its headroom, the case of design review DR1. Wider loads carry their current with more gm. None of these is taken. The rows stay in `signoff/pending`. The way out is more preamplifier gain at the decision instant at the same headroom, which the wired outputs do not leave in this floorplan.
