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

## Next steps

Measure the average current of one slice and of the clock driver at tt in the decision bench. Then reduce the M9 current after the decision (a switch in series that the latch output opens), which does not change the offset or the decision, and size the CLKR inverter down to the lead over CLKS that the register needs.
