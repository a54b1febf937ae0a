# Slice: decision time over 1.0 ns once timed from the CLK pin

## What failed

The decision bench timed the decision from CLKS, after the clock driver. Timed from the CLK pin at mid-supply, as the specification defines it, the slice of commit 60a9b15 took 1.34 ns at ss_hot (1.36 ns at 300 MS/s) against the specification's 1.2 ns and our 1.0 ns schematic target, which leaves room for extraction. The recovery case took 1.39 to 1.45 ns.

    signoff sim signoff/saarl.toml decision --corner ss_hot -j 3

## Cause

- The clock path was three kit cells (nand2_2, clkinv_2, clkbuf_16), whose PMOS are hvt. It took 0.45 ns from the pin to CLKS at ss_hot.
- The latch tail (M17, 2 um) limited the current through the common-mode fall and the early regeneration. A probe of one slice at ss_hot gave 0.40 ns from CLKS until the latch nodes had parted by 50 mV, then 0.29 ns to the loser's mid-supply crossing and 0.17 ns through the two buffer inverters.

## Fix

- The clock path is now a NAND of our own and one inverter on pfet_01v8 and nfet_01v8 (C1 to C3), with a smaller inverter of the same kind for CLKR that leads CLKS by 16 to 31 ps. Pin to CLKS is 0.08 ns at ff_cold and 0.14 ns at ss_hot. This took 0.31 ns off the decision at ss_hot (1.01 ns with the old latch).
- M17 is 4 um. With the 10 fF wire loads on PREP and PREN the probe went from 1.01 to 0.83 ns at ss_hot. The stronger tail lowers Vm, to 0.12 V above mid-supply at ff_cold, still inside the architecture's 0.1 V.
- Doubling both buffer inverters changed nothing (0.965 ns against 0.965 ns at ss_hot, 300 MS/s), so they stay.

The bench now prints decision_time_ns and recovery_time_ns from the pin, the pin-to-CLKS delay (clk_to_clks_ns) and the lag of CLKR behind CLKS (clkr_lag_ns, negative when CLKR leads).

## Status

`signoff sim signoff/saarl.toml decision --corner CORNER -j 2` at each corner on commit ec7e02f (2026-12-25), schematic with wire loads:

| Corner | clk_to_clks_ns | decision_time_ns | recovery_time_ns | vm_margin_v | eqs_width_ns |
|---|---|---|---|---|---|
| tt | 0.104 | 0.50 to 0.52 | 0.51 to 0.55 | 0.19 | 0.53 |
| ss_cold | 0.136 | 0.61 to 0.65 | 0.63 to 0.69 | 0.15 | 0.93 |
| ss_hot | 0.141 | 0.83 to 0.87 | 0.84 to 0.89 | 0.26 | 0.76 |
| ff_cold | 0.078 | 0.34 to 0.35 | 0.34 to 0.36 | 0.12 | 0.40 |
| ff_hot | 0.087 | 0.53 to 0.55 | 0.53 to 0.55 | 0.27 | 0.42 |

Ranges cover both end taps (vcm 0.825 and 1.175 V) and both rates (250 and 300 MS/s).
