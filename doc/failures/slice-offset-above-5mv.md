# Slice: offset sigma above the 5 mV limit

## What failed

The offset bench at tt gives a sigma of 5.66 mV at the bottom tap and 5.36 mV at the top tap over 30 samples, against the specification's 5 mV and our 3.7 mV target:

    signoff sim signoff/saarl.toml offset --corner tt --samples 30

The first slice gave 8.9 and 12.2 mV. A latch-alone search with the kit's mismatch on (12 samples, ideal inputs) gave 39 mV at the latch input, against the 25 mV that the budget allows.

## Cause

Runs without mismatch, with a 5 mV threshold shift on one side of one device group at a time (the kit's device with its mismatch term replaced by a fixed shift), give the share of each group at tt, bottom tap:

| Group | Offset per mV of shift | Share of sigma |
|---|---|---|
| M13, M14 (L3) | 0.77 | 2.9 mV |
| Diode loads (P3) | 0.20 | 1.9 mV |
| Keepers (L4) | 0.19 | 1.8 mV |
| Input pair (P1) | 0.98 | 1.7 mV |
| Cross-coupled loads (P4) | 0.13 | 1.6 mV |
| M9, M10 (L1) | 0.23 | 1.0 mV |
| Bleeders (P5) | 0.26 | 0.9 mV |

Their sum in quadrature is 4.8 mV. The latch devices dominate because the preamplifier has only about 3.5 of its gain of 15 at the decision: its outputs carry 100 fF and start from the equalized level 1.4 ns before the edge. M13 and M14 carry the tail current through the common-mode fall while M9 and M10 carry about 15 uA, so their mismatch is referred to the latch input several times over.

## What was tried

- M13, M14 from 2/0.4 um to 6/0.5 and 8/0.6 um, M9, M10 from 8 to 24 load units a side, the first buffer inverter to a mid-supply threshold to win back speed. The latch alone went from 39 to about 12 mV.
- The equalizer's pull-downs pulled the common mode well below its balance, and the load mismatch at that high load current stayed on the outputs when the gate opened: one diode unit 0.2 um wider moved the trip point by 1.2 mV against 0.39 mV from its static current. The pull-downs now stop 0.2 ns into the pulse, which brought this to 0.56 mV but left the sigma at 5.4 to 5.6 mV over 10 samples.
- A weaker tail with smaller keepers gave 4.1 mV in the table above but took Vm to 0.06 V above mid-supply at ff_cold and the decision to 0.89 ns at ss_hot. Longer keepers, a slower tail and narrower or wider load units changed the sum by less than 0.2 mV.
- The offset bench now equalizes from the start of the cycle, as the converter does at each falling edge.

## Fix

Not found within this block. The latch share has to come down by about half, by more preamplifier gain at the decision instant (less output capacitance, or a second gain stage) or by a latch in which M9 and M10 carry most of the current of M13 and M14, as in Zheng and Fan, A novel method of optimizing latch comparators, Section 2.2.

## Status

With the slices clocked by the clock driver, whose pulse at tt (0.44 ns) is shorter than the 0.6 ns that the offset bench used to apply, the preamplifier has longer to amplify before the decision. `signoff sim signoff/saarl.toml offset` (all corners, 2026-12-25) then gives 3.86 to 5.45 mV at the bottom tap, missed only at ff_cold, and 3.85 to 4.94 mV at the top tap, met at every corner. Thirty samples leave a standard error of about 13% on a sigma, and the fixed-seed draws move whenever devices are added to a bench (4.09 and 4.99 mV at the bottom tap at tt for two versions of the bench that differed only in four flip-flops on CLKR), so the top tap's margin at ff_cold is inside that error. The fixes named above still stand.
