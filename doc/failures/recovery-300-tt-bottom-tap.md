# Recovery case at 300 MS/s, tt, bottom tap

## What failed

The decision bench at tt with fclk 300 MHz and vcm 0.825 V prints no recovery_time_ns. The slice that saw 0.8 V in cycle 0 and the tap plus 2 mV from the falling CLK edge on keeps the low sign in cycle 1: its expected winner falls to 0 V (lowwinner -0.19 mV) and its expected loser never crosses mid-supply. The same case passes at 250 MS/s (0.839 ns) and at the top tap at 300 MS/s (0.845 ns). No row holds the recovery case at 300 MS/s, so signoff reports nothing.

Runs: `signoff sim signoff/saarl.toml decision --corner tt -j 2` on commit 254a4a9 (the bench as it was, five slices) and on commit f02a311 (seven slices, shared PBIAS), both with the extracted slice. Both runs give the same miss.

## Cause

The low full-scale slice keeps 3.6 mV of the old sign on its preamplifier outputs when EQS ends (old_sign_full_mv 3.64 mV at 300 MS/s, 3.60 mV at 250 MS/s, commit f02a311). At 300 MS/s EQS ends 0.77 ns before the CLKS edge (1.10 ns at 250 MS/s), which is not long enough for the +2 mV input to overcome that residue. A slice held at 2 mV still receives 5.4 mV at the CLKS edge, and one that alternates receives 3.7 mV.

## Fix

None yet. The equalizer redesign (old sign at most 5 mV, at least 1.2 ns from the end of EQS to CLKS at 250 MS/s) should be checked against this case at 300 MS/s as well.
