# Clock driver: one clkbuf_8 was too weak for the assumed CLKS load

## What failed

Before the slice existed, CLKS was loaded with an estimate of 475 fF (15 slices at 25 fF and 100 fF of spine). With a single `clkbuf_8` on CLKS, `benches/clkdrv_check.sp` at tt gave a 10 to 90% rise time of about 0.9 ns, and a characterization deck gave 1.56 ns at ss_cold.

## Cause

The kit's clock buffers use hvt PMOS, and a `clkbuf_8` has only about 8 um of output PMOS. A single `clkbuf_16` still gave 0.47 ns at tt and 0.79 ns at ss_cold into 475 fF, so two were placed in parallel.

## Fix

Once the slice was written, its CLK pin was measured at 5.1 fF (charge over VDD at tt), so CLKS carries 77 fF of slices and the spine. Two `clkbuf_16` then made CLKS so fast that CLKR lagged it by 44 ps at ss_cold. The driver is now a single `clkbuf_16`.

| Corner | CLKS rise time | CLKS fall time | CLKR lag at the rising edge |
|---|---|---|---|
| tt | 185 ps | 126 ps | -19 ps |
| ss_cold | 308 ps | 169 ps | -26 ps |
| ff_hot | 160 ps | 114 ps | -12 ps |
