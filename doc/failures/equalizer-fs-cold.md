# Slice: full-scale input outlives the equalizing pulse at fs, -40 C, 1.62 V

This limit is not reached. The overdrive_recovery row is met at the five signoff corners, but at the fs, -40 C, 1.62 V crossing the slice still gives the old sign one cycle after a full-scale input.

## What failed

The recovery case of the decision bench now steps its input at the falling CLK edge. At fs, -40 C, 1.62 V (res and cap high), 1.2 V in one cycle followed by the tap minus 2 mV in the next gives the old sign at both end taps, at 250 and 300 MS/s:

    signoff sim build/xing/crossings.toml decision --corner fs_cold_1v62 -j 2

The configuration under `build/` is a copy of `signoff/saarl.toml` with that corner added, outside git. On commit ec7e02f it prints no recovery_time_ns, and about 25 mV of the old sign is left on the preamplifier outputs when EQS ends.

## Cause

At 1.62 V and -40 C neither half of the equalizer conducts once the output common mode sits near 0.8 to 1.0 V: the PMOS half is off because |Vthp| is high on the slow PMOS, and the lvt NMOS half has 0.7 V of gate drive or less against its threshold with body effect. The pull-downs (P8) must bring the common mode to about 0.7 V, where the NMOS half conducts, before EQS ends. The fast NMOS of the fs corner shortens the kit delay cell in the clock driver, so the pulse is only 0.43 ns wide there, against 0.67 ns at ss_cold.

Each means of removing more charge from the high output also kicks the ladder taps, and the kickback at ff_cold was already 9.0 mV against the 10 mV limit. At ss_cold a pull-down that overshoots puts the top-tap input pair into triode and multiplies the offset.

## Attempts

All at fs, -40 C, 1.62 V, vcm 0.825 V, 250 MS/s, by ngspice on the deck that signoff writes for the decision bench, with the cells changed in a copy (2026-12-25). The old-sign residual is the preamplifier difference when EQS ends.

| Attempt | fs recovery | Side effect |
|---|---|---|
| Cells of 60a9b15 with the new clock path, EQS 0.43 ns | old sign, 29 mV residual | none |
| P8 1.1 um, first stop-delay PMOS 0.3 um long | old sign, 82 mV | recovery at ss_cold mended (0.67 ns) |
| P8 1.5 um, PMOS 0.45 um | old sign, 61 mV | ss_hot recovery 1.10 ns at 300 MS/s |
| Equalizer NMOS half twice as wide (P6 8 um) | old sign, 69 to 79 mV | none |
| Reset switches M15, M16 at 5 um | old sign, 61 mV | none |
| P8 2.5 um | 0.59 ns | ss_hot recovery fails at 300 MS/s |
| P8 1.5 um, PMOS 0.45 um, EQS widened to 0.61 ns | 0.57 ns | ss_cold top-tap offset 5.41 mV (30 samples), kickback 14.5 mV at ff_cold |
| Pull-down stopped when both outputs are below VDD minus one PMOS threshold (series PMOS detector) | 0.59 ns | ss_hot recovery fails with the common mode pulled to 0.75 V; the detector answers about 0.3 ns late because it runs in weak inversion near the balance level |
| Pull-down in series with a device gated by its own output, P8 2.5 um, EQS widened | 0.55 ns, every corner met | kickback 14.7 mV at ff_cold |
| Frozen design: P8 0.84 um, PMOS 0.3 um, EQS widened to 0.61 to 0.64 ns | old sign, about 25 mV | kickback 9.5 mV at ff_cold |

The frozen design keeps the kickback and offset rows and the recovery row at the five corners.

## What would fix it

The pull-down needs a charge that is large at low supply and slow PMOS and small at the fast, high-supply corners, where the kick into the taps is largest. A pull-down current derived from a PMOS-threshold reference, or more tap decoupling on the ladder, are the next candidates. A self-gated pull-down already meets recovery at fs and every corner, so more tap decoupling alone would allow it.

On the extracted slice, in the crossings run of commit 23e3296, the preamplifier outputs keep 67 to 102 mV of the old sign when EQS ends at fs_1v62_cold, and the same case now also fails at ss_1v98_cold with 6.6 to 15.9 mV left (note Crossings and mismatch runs, section After the bench-load fix).
