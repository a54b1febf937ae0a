# Standard cell dlygate4sd3_1 stops ngspice at ss_cold

## What failed

A characterization deck of candidate delay cells stopped at ss_cold (-40 C, 1.62 V) before the transient started:

```
Fatal: Dsub = -0.139631 is negative.
Fatal: Pclm = -0.186547 is not positive.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
    model xd3.x6:phighvt_model.46 of device instance m.xd3.x6.msky130_fd_pr__pfet_01v8_hvt
```

The same deck ran at tt and ff_hot.

## Cause

`sky130_fd_sc_hd__dlygate4sd3_1` contains a long-channel `pfet_01v8_hvt`. At the ss corner and -40 C the kit's model bin for that size gives parameters that ngspice's BSIM4 check refuses, and ngspice aborts the whole run.

## Fix

The clock driver does not use `dlygate4sd3_1`. The cells that it does use (`clkdlybuf4s50_1`, `clkdlybuf4s18_1` and the rest) ran at all five corners in `benches/clkdrv_check.sp`. Any new kit cell in an analog bench should be run once at ss_cold before it is relied on.
