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

Not reached for the current. On the schematic model the 1.4 um fingers were kept, but on the extracted slice (keepers back at 3.5 um, design-failure note on Vm at ff_cold) the bottom-tap offset rose well past the first cut's. The offset bench (30 samples, 250 MS/s, `signoff sim signoff/saarl.toml offset --corner C --at fclk=250e6 -j 7` on copies of commit 6b2240f with the fingers named and the layout redrawn) gave these sigmas, bottom tap then top tap:

| M9, M10 fingers | tt | ss_cold | ss_hot | ff_cold | ff_hot | Decision, ss_hot |
|---|---|---|---|---|---|---|
| 1.4 um | 5.75, 3.89 mV | 8.14, 5.66 mV | 7.39, 4.12 mV | 6.25, 4.14 mV | 4.74, 3.43 mV | 1.112 ns |
| 1.75 um | 4.54, 4.29 mV | 6.91, 6.32 mV | not run | not run | not run | 1.141 ns |
| 2.1 um (taken, commit d462216) | 2.95, 4.43 mV | 4.76, 6.83 mV | 3.56, 4.64 mV | 3.71, 4.98 mV | 2.79, 4.15 mV | 1.178 ns |

With 2.1 um fingers every offset figure is met except the top tap at ss_cold, and the sizing bench gives 28% less current than the first cut at ss_cold (m9_change_pct). The 10% target of design review DR28 is not met and stays in `signoff/pending`. Note that a 30-sample sigma carries about 13% of sampling error, so the 1.75 um row does not show a trend by itself.
