# Slice: full-scale low input outlives the equalizing pulse at ss, 1.98 V, -40 C

## What failed

In `make crossings` on commit 23e3296 the recovery case of the decision bench prints no recovery_time_ns at ss, 1.98 V, -40 C (res and cap high), at both end taps. One cycle after 0.8 V the slice decides low again on the tap plus 2 mV. The case after 1.2 V recovers, and the plain 2 mV decision holds (0.61 to 0.63 ns). At commit e527b6b the same crossing recovered in 0.70 to 0.71 ns.

## Cause

We reran the run folders' decks by hand (ngspice on a copy of each deck, with the preamplifier outputs saved and measured). The preamplifier's differential output keeps 10.5 mV (vcm 0.825 V) and 15.9 mV (vcm 1.175 V) of the old sign when EQS ends, and 0.6 and 4.2 mV of it at the next rising CLKS edge. A slice held at +2 mV reaches only 7.2 to 7.6 mV at that edge, so the preamplifier moves 6 to 8 mV in the 1.1 ns after the pulse on 2 mV of input and cannot undo a residual of this size. At tt the residual is 1.4 to 4.5 mV. At this crossing the preamplifier starts from a swing of 0.8 to 1.1 V (1.98 V supply) and the pulse is 0.50 ns wide. The case after 1.2 V decides right from +5.6 mV of the old sign, so the slice's own imbalance here also favours the low decision by a few millivolts at the preamplifier output.

The crossing passed at commit e527b6b. Since then the benches carry the other slices' real clock loads and the CLKS stage is twice as wide (design-failure note on the bench slice loads). We have not separated which of the two moved this case.

## Fix

Not made. The remedy is a stronger equalization at the cold crossings, which the overdrive_recovery row at ss_hot (1.225 ns) and the fs, 1.62 V, -40 C crossing also need (design-failure note on the equalizer at fs). The ff_cold kickback, which limited the earlier attempts, is 5.22 mV against 10 mV in the CI run of commit 476407f. The case stands in `signoff/pending` as crossing_ss_1v98_cold_recovery.
