# Converter: supply power above the 4.5 mW target after the slice changes

This target is not reached. The specification's 6 mW row is met at 250 MS/s.

## What failed

The converter bench at tt gives 5.31 mW at 250 MS/s and 6.09 mW at 300 MS/s, against 4.30 and 4.90 mW in the CI run of commit 4175d51 and our 4.5 mW target. The 300 MS/s stretch row (6 mW) is missed.

    signoff sim signoff/saarl.toml converter --corner tt -j 1    (commit 6896baa, 2026-12-25, 971 CPU-seconds for both rates)

The same run gives 16 codes and no reversal at both rates, 9.6 and 12.3 uA in power-down and a wake-up of 4 cycles.

## Cause

Not measured block by block yet. Estimates from the changes:

- The pair current went from 20 to 30 uA a side, 20 uA more a slice, about 0.54 mW over 15 slices at 1.8 V.
- After each decision M9 or M10 feeds the losing latch node, which sits at 0 V until the reset. Sixteen short units carry more than the twelve long ones did, and this current flows for about half of each period.
- The clock path now ends in inverters of our own (40 um and 16 um of PMOS for CLKS and CLKR), whose crowbar current during the edges has not been separated from the load current.

## Measured breakdown

Later runs split the supply by block. The converter deck was cut to 32 ramp cycles, each block got its own 0 V source in a copy of saarl_adc, and the power is averaged from 8 to 120 ns at tt (hand runs, 2026-12-25, cells of commit 9c1eea0). Encoder and SR latches take 0.04 mW together.

| Block | Schematic slice | Extracted slice |
|---|---|---|
| Fifteen slices | 4.78 mW | 6.75 mW |
| Clock driver | 0.82 mW | 1.27 mW |
| Whole converter | 5.63 mW | 8.05 mW |

One schematic slice alone at tt, 100 mV overdrive, with its own sources, takes 0.298 mW: the preamplifier 0.173 mW (0.126 mW of it the 70 uA of tail and bleeder reference), the reset switches 0.054 mW (the charge of XP and XN), the keepers 0.040 mW, M9 and M10 0.022 mW, the buffers and M11, M12 0.009 mW. So the current that M9 or M10 feeds into the losing node after the decision is small, and the latch's gates and the wiring are not. The clock driver's extra 0.45 mW on the extracted slice is the wiring of CLK and EQ in fifteen slices.

## Attempts on the extracted slice

The CI run of commit 9c1eea0 gives 8.00 mW at tt.

- The equalizer redraw took 20 fF off the pulse chain of each slice and 0.1 mW off the total.
- A bleeder reference of 5 uA (half-width reference and bias diode) raised the total to 8.17 mW. The narrower devices do not copy the old ratio, and we did not trace where the current went.
- Keepers half as wide gave 7.64 mW, but the metastable level already sits only 0.025 V above mid-supply at ff_cold, and narrower keepers lower it further. Not taken.

The preamplifiers' static current alone is 1.89 mW, the clock driver 1.27 mW and the slices' switching about 4.9 mW. Without any wiring the same cells take 5.63 mW. The 6 mW row needs the switched capacitance of the latch and its wiring roughly halved, which means a smaller latch with a preamplifier that gives it more signal, a change of the slice rather than of its drawing. supply_power stays in `signoff/pending` with its figure.
