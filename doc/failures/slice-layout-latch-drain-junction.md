# Slice layout: unequal drain junctions on the latch nodes

## What failed

The first clean layout (DRC and LVS passed) decided the wrong sign at tt in `benches/slice_decision.sp`. With +2 mV at the input OUTN fell instead of OUTP, and 5 mV was needed before both signs came out right. The preamplifier's operating point was balanced to 1e-11 V at zero input, and the wrong sign remained with every extracted capacitor removed, so the wiring was not the cause.

## Cause

M13 and M14 were drawn as one four-finger diffusion in ABBA order, with columns XP, TAILL, XN, TAILL, XP. XP owned both end columns and XN the shared middle one, so the extracted netlist gave XP 2.32 um2 of drain junction on the lvt devices and XN 1.16 um2. The schematic gives both nodes the same ad.

## Fix

The pair is drawn as two two-finger diffusions side by side, A B and B A, so each latch node owns one end column of each and both see 2.32 um2. The order of the gates stays common-centroid. With this change alone the slice decided both signs at tt.
