# Slice: recovery lost at ss_cold with the second cut's loads and latch

This target is not reached. The project's overdrive_recovery row was met at ss_cold before this step and is missed there now.

## What failed

In the CI run of commit ca4fa17 the recovery case of the decision bench prints no recovery_time_ns at ss_cold, at either tap. One cycle after 1.2 V, and one cycle after 0.8 V, the slice decides the old sign again on 2 mV of the other sign: both expected winners fall to 0 V. The bench's old_sign_full_mv reads 20.3 mV (vcm 0.825 V) and 8.4 mV (vcm 1.175 V) at the end of EQS. On the cells of commit f02a311 (loads at 0.18 um, M9 and M10 in 0.8 um fingers, M13 and M14 at 12/0.6 um) the same bench gave -0.39 mV there and recovered in 0.953 ns (`signoff sim signoff/saarl.toml decision --corner ss_cold -j 2`, extracted slice).

## What the waveforms show

We reran the CI run folder of ss_cold, vcm 0.825 V by hand (ngspice with `set ngbehavior=hsa`, the preamplifier outputs, EQLATE and the latch nodes saved). EQLATE stays above 1.5 V through the whole pulse, so the pull-downs run from 4.78 to 5.68 ns, as in design review DR18. The full-scale outputs start at 0.67 and 1.42 V (after 0.8 V) and 1.61 and 0.55 V (after 1.2 V), and both pairs are within a few millivolts of each other by 5.7 ns, with their common mode near 0.62 V. A held slice is dragged from its balance of 0.75 V to 0.50 V over the same pulse. After EQS the full-scale slices start 0.12 V above the held one, and in the 0.53 ns left before CLKS the latch then falls to the old side.

## Cause

Not traced. The change of this step that acts here is the load length (0.16 against 0.18 um), which lowers the loads' Vsg and so lifts both the balance and the full-scale levels, and the wider M9 and M10, whose larger gates load PREP and PREN and couple the latch's reset into them. We did not separate the two in the remaining time of this step.

## Fix

None yet. The row stays in `signoff/pending`. The equalizer of the second cut (a pull-down that stops at the balance, and an EQS that leaves at least 1.2 ns before CLKS) is the remedy that the design review names, and its three attempts are in the design-failure note on the equalizer's second cut.
