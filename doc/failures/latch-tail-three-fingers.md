# Latch: the three-finger tail did not simulate as a schematic

## What failed

After M17 was widened to 6 um (commit d348175) it was written as one instance with w=6 and nf=3. Every deck that holds the latch schematic stopped before the first time point, because ngspice refused the kit's model:

    Fatal: u0 at current temperature = -0.00216084 is not positive.
    Fatal error: detected during BSIM4v5.5.0 parameter checking for model ...xm17:nshort_model.16

CI did not see it, because every sign-off bench that holds the latch simulates the extracted slice, whose M17 is three separate 2 um devices. It showed up in a power breakdown of the converter on the schematic, and it also stopped the latch-alone mismatch run of `make mismatch`.

## Cause

The kit's nfet_01v8 at l = 0.15 um fails ngspice's parameter check with w = 6 and nf = 3 (u0 below zero, at tt too). A one-device deck shows the same, while w = 4 with nf = 2 and a single 2 um finger pass. We did not trace which bin the model picks.

## Fix

M17 is three instances of 2 um, one finger each (xm17_1 to xm17_3), as drawn. LVS merges them into the same 6 um as before.
