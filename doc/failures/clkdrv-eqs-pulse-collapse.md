# Clock driver: the equalizing pulse did not reach the rail

## What failed

The first three versions of the EQS generator gave no pulse across mid-supply in `benches/clkdrv_check.sp` at tt (the EQS measures found no crossing).

| Delay | Pulse gate | Driver | Result |
|---|---|---|---|
| `dlygate4sd1_1` and `inv_1` | `nor3_1` | `clkbuf_4` | NOR3 output peaked at 0.96 V |
| `clkdlybuf4s25_1` | `nand3_1` | `clkinv_4` | NAND3 output dipped to 0.42 V, EQS peaked at 0.13 V |
| `clkdlybuf4s50_1` | `nand3_1` | `clkinv_4` | NAND3 output low for about 0.3 ns, EQS peaked at 0.90 V |

## Cause

The delay cells are faster than their names suggest. A characterization deck at tt gave 0.13 ns rising and 0.29 ns falling for `dlygate4sd1_1`, and 0.22 and 0.30 ns for `clkdlybuf4s25_1`. The pulse window was therefore no longer than the rise time of the gates that had to carry it. The NOR3 rises through three series PMOS, and a `clkinv_4` needs about 0.25 ns to lift 155 fF of switch gates and spine. The measured EQ pin of the slice (13.6 fF, so 204 fF for 15 slices) made the load heavier still.

## Fix

The pulse is started from CLKN, the output of the gating NAND, so that it rises about 0.1 ns after CLKS falls. The delay is a `clkdlybuf4s50_1`, the gate a `nand3_2` and the driver a `clkinv_16`. A `clkdlybuf4s18_1` after the delay cell was tried and removed, because with the earlier start it made the pulse 0.90 ns wide at ss_cold.

| Corner | EQS width | EQS rise after CLKS fall |
|---|---|---|
| tt | 373 ps | 106 ps |
| ss_cold | 654 ps | 153 ps |
| ss_hot | 537 ps | 173 ps |
| ff_cold | 287 ps | 63 ps |
| ff_hot | 295 ps | 86 ps |
