# Decision and offset benches: the other slices' clock loads were those of the first schematic

## What failed

The decision and offset benches hold two to five slices, and capacitors on CLKS and EQS stand in for the others. Those capacitors still carried the pin charge of the first schematic slice (5.1 fF on CLK and 13.6 fF on EQ a slice at tt). The extracted slice of commit 9c1eea0, measured the same way (one slice at tt, driven by 100 ps edges, charge over VDD), draws 29.1 fF from CLK and 43.6 fF from EQ: the latch tail and reset switches grew to 6 and 3 um, the equalizer to 12 and 24 um, and the drawn wiring adds 12 and 18 fF. The benches therefore drove CLKS and EQS with a third of their real load, and the decision and recovery times were optimistic. The converter and kickback benches hold all fifteen slices and were not affected.

With the real load, `signoff sim signoff/saarl.toml decision -j 4` on commit 07aae09 gave 0.196 ns from the CLK pin to CLKS at ss_hot (0.15 ns before), a decision time of 1.134 ns and a recovery time of 1.262 ns at ss_hot, against 1.091 and 1.176 ns with the old capacitors.

## Fix

- The decision, offset and clock-driver check benches carry 29.1 and 43.6 fF a slice.
- The clock driver's CLKS stage is twice as wide (80 and 32 um), its NAND and the CLKR stage 1.5 times, so CLKR still leads CLKS (by 27 to 51 ps). The same sweep then gives 0.162 ns to CLKS and a decision time of 1.098 ns at ss_hot.
- A stronger EQS stage was tried too. It sharpened the pulse's end, cut its width at ss_hot from 0.74 to 0.49 ns and lost the recovery case, so EQS keeps its stage. A longer PMOS in the pulse-widening stage (0.45 um) with a 1.5 times wider EQS stage gave 1.212 ns of recovery at ss_hot in a hand run.

- Hand runs of the ss_hot deck (vcm 1.175 V, 1.225 ns as it stands) with the extracted slice edited: reset switches M15 and M16 1.5 times wider gave 1.215 ns, and the equalizer and EQB inverter a further third wider 1.238 ns, because its heavier EQ pin slows EQS.

Recovery stays at 1.203 and 1.225 ns at ss_hot (vcm 0.825 and 1.175 V), just over its 1.2 ns, and is listed in `signoff/pending`.
