# M9, M10: current at the latch's balance falls with a higher Vm

## What failed

Design review DR28 holds the M9, M10 current at the latch's balance within 10% of the first cut's at every corner. After the loads moved to 0.16 um and the fingers of M9 and M10 widened from 0.8 to 1.4 um, the sizing bench (`signoff sim signoff/saarl.toml sizing -j 2`, figure m9_change_pct) still gave 20 to 42% less current at the five corners, with the latch that now holds Vm 0.1 V above mid-supply.

| Latch state | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Loads 0.16 um, first-cut M9 and latch, top tap | -45% | -47% | -37% | -44% | -38% |
| Same, bottom tap | -47% | -50% | -38% | -47% | -39% |
| Final cells (1.4 um fingers, keepers 5 um, M13 10/0.5 um), worst tap | -37% | -42% | -20% | -41% | -21% |
| Fingers 2.1 um instead, worst tap | -23% | -34% | +3% | -27% | +7% |

## Cause

Two effects add up. The loads at 0.16 um take 47 to 62 mV of Vsg from M9 and M10, which the 0.15 um device answers with 1.6 to 2.0 times less current, more at the cold corners, where gm/Id is higher. This part alone would fit 10% at the top tap with fingers 1.75 times as wide, but not at both taps, whose ratios spread by 1.24 against the 1.22 that 10% allows. The higher Vm then takes 0.04 to 0.11 V of Vds from the 0.15 um device, whose DIBL is strong at these current densities, and the current falls another 25 to 34%, most at the cold corners. Wider fingers raise Vm further, so the loss repeats, and the cold and hot corners drift apart (fingers of 2.1 um gave -34% at ss_cold and +7% at ff_hot, sizing bench on the cells of the final row with only the fingers changed).

## Fix

Not reached. We kept 1.4 um fingers (twice the width would also put about 25 fF more gate on PREP and PREN, and slowed the ss_hot decision by a further 45 ps). The offset runs, not the current, settle whether the M13, M14 share is acceptable. The offset bench (30 samples, 250 MS/s) on the schematic slice with main's drawn wiring gives these sigmas, main's cells first:

| Corner | Bottom tap | Top tap |
|---|---|---|
| tt | 4.23 to 4.58 mV | 4.39 to 4.73 mV |
| ss_cold | 6.23 to 6.69 mV | 9.25 to 7.16 mV |

The top tap at ss_cold gains from its headroom, and every other figure loses about 0.35 to 0.45 mV, which fits a larger M13, M14 share.
