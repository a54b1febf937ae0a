# Clock driver: NOR gating shortened the evaluate phase

## What failed

The first clock driver gated the clock with a NOR2 (`clkinv_1` on CLK, then `nor2_2` with PD) ahead of the CLKS buffers. In `benches/clkdrv_check.sp` CLKS rose later than it fell:

| Corner | CLKS rise delay | CLKS fall delay | Evaluate phase lost |
|---|---|---|---|
| tt | 554 ps | 322 ps | 232 ps |
| ss_cold | 967 ps | 478 ps | 489 ps |

At ss_cold the slices would have had about 1.5 ns of CLKS high time out of 2 ns, against a decision time of up to 1.2 ns and an SR latch behind it.

## Cause

The NOR2 pulls its output up through two series PMOS (hvt in the kit's cells). It drives both clock buffers, the register buffer and the pulse path, about 25 fF, so its rising edge was about twice as slow as its falling edge.

## Fix

The gating is a `nand2_2` of CLK and PDB followed by a `clkinv_2`, so the slow series stack is the NMOS one and the edges balance. With the final driver, `clkdrv_check.sp` gives CLKS rise and fall delays of 291 and 322 ps at tt, and 461 and 501 ps at ss_cold.
