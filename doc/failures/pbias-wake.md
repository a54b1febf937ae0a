# PBIAS after power-down

## What failed

The converter bench reads PBIAS at the fourth rising CLK edge after PD falls and compares it with PBIAS at the last rising edge before PD rises (pbias_wake_v, pbias_wake_error_mv). The aim is 5 mV at every corner. With the shared bleeder reference of commit bd9ade6, which stays on in power-down, PBIAS is still 43 to 51 mV low at the fourth edge:

| Corner | Rate | PBIAS before PD (V) | pbias_wake_v (V) | pbias_wake_error_mv |
|---|---|---|---|---|
| tt | 250 MS/s | 0.561 | 0.512 | -48.7 |
| tt | 300 MS/s | 0.562 | 0.517 | -44.8 |
| ss_cold | 250 MS/s | 0.291 | 0.245 | -46.2 |
| ss_cold | 300 MS/s | 0.289 | 0.246 | -42.6 |
| ss_hot | 250 MS/s | 0.488 | 0.437 | -50.5 |
| ss_hot | 300 MS/s | 0.488 | 0.443 | -45.3 |
| ff_cold | 250 MS/s | 0.676 | 0.630 | -46.6 |
| ff_cold | 300 MS/s | 0.677 | 0.633 | -44.1 |

Runs: `signoff sim signoff/saarl.toml converter --corner tt -j 2 --out /tmp/bench-conv-tt` and the same with `--corner ss_cold`, `ss_hot` and `ff_cold` (each in its own folder), on commit f02a311, with the extracted slice. wake_cycles is still 3 at every corner, because the held mid-code input lies 12.5 mV from the nearest taps. A slice with its input near its threshold will see the error.

## Cause

PBIAS does not hold its level in power-down, even though the reference stays on. At tt it rises from 0.561 V to 0.655 V within three cycles after PD rises, settles back toward 0.619 V, and falls to 0.500 V when EN rises again. From there it returns with a time constant of about 31 ns (-57 mV at the first edge after PD falls, -16 mV eleven cycles later). We read this as the bleeders' own charge. With the tails cut, the preamplifier outputs rise to VDD and the 150 bleeders leave saturation. The extra channel charge and the 0.75 V drain step couple into the line through each gate. When EN rises, the same charge comes back at once. The line's only restoring path is the diode of the reference (about 14 kohm on about 1.7 pF).

## Attempts

We built a short deck from the converter bench's run deck (ramp cut to 2 cycles, 40 reference cycles so that PBIAS settles from the start of the clock, the same 8 power-down cycles, extracted slice, the same corner headers) and read PBIAS at the fourth rising edge after PD falls against the last edge before PD rises, as the bench does. Its runs are `ngspice -b run.sp` in /tmp/pbias-loop/runs, with the cells of commit d5e269b and the bias cell varied as below (not committed). With today's bias cell it reproduces the bench within 1 mV (-47.9 mV at tt, -45.7 mV at ss_cold, -46.1 mV at ff_cold, -50.1 mV at ss_hot, all at 250 MS/s).

The bench errors lie within 43 to 51 mV at every corner, which suggests that the charge to cancel (about 0.2 pC) varies little. We therefore tried charge cancellation before a faster source, because it costs no current:

- PMOS units like P5, gate on PBIAS, source and drain on a node in phase with PD. This has the wrong sign (the node falls at wake-up and pulls PBIAS down further). 30 units gave -60.7 mV at tt.
- The same units on CANCEL, an inverter of PD (high while EN is high). 60 units gave +5.2 mV at tt, +2.7 mV at ss_cold, +3.8 mV at ff_cold and +7.4 mV at ss_hot. Each unit moves the error by 0.81 to 0.96 mV, so the null lies at 54, 57, 55 and 52 units.
- NMOS capacitors, gate on CANCEL, source and drain on PBIAS, ten of 4/1 um. These gave -4.1 mV at tt and +0.7 mV at ss_cold. The spread is twice that of the PMOS units, because their charge follows the NMOS threshold and PBIAS rather than the bleeders' own overdrive.

The PMOS units track, because in power-down each bleeder is a P5 at zero Vds with its source at VDD, and a cancelling unit is the same device in the same state while EN is high. The channel charge that appears in one set disappears in the other at the same Vsg. The lower impedance sources were not needed. A flipped voltage follower or buffered diode would need about 0.5 mS on 1.7 pF for a 3 ns time constant, and the extra diode current or follower Vds would have to be matched to today's diode within about 1.5 mV to hold the bleeder current within 1%.

## Fix

CANCEL is driven from PD by its own inverter (B5, 8/0.15 and 4/0.15 um), and 55 P5 units (B6, eleven 10/1 um devices of five 2 um fingers) hang between PBIAS and CANCEL. The units add about 0.9 pF to PBIAS while EN is high and no DC path, so PBIAS's operating point is unchanged. The line now stays within a few mV of its operating point from the first edge after PD falls. A spike of up to 74 mV lasts under 1 ns at EN's edge, because CANCEL switches before the outputs have fallen, and a dip of the same kind appears at the start of power-down.

| Corner | Rate | PBIAS before PD (V) | pbias_wake_v (V) | pbias_wake_error_mv | wake_cycles | supply_power_mw | pd_current_ua |
|---|---|---|---|---|---|---|---|
| tt | 250 MS/s | 0.562 | 0.562 | +0.5 | 3 | 7.901 | 12.00 |
| tt | 300 MS/s | 0.562 | 0.564 | +1.6 | 3 | 9.373 | 12.45 |
| ss_cold | 250 MS/s | 0.292 | 0.290 | -1.8 | 3 | 6.688 | 10.71 |
| ss_cold | 300 MS/s | 0.290 | 0.290 | -0.1 | 3 | 8.288 | 10.66 |

Runs: `signoff sim signoff/saarl.toml converter --corner tt -j 2 --out /tmp/pbias-conv-tt` and the same with `--corner ss_cold` (`--out /tmp/pbias-conv-ss_cold`), on commit f221939, with the extracted slice. PBIAS before PD is 0.4 to 1.0 mV above the runs of commit f02a311 (at most 0.7% of bleeder current at ss_cold), which is the clocked level, because the DC operating point has no new path. Supply power is within 4 uW of those runs except ss_cold at 300 MS/s (+16 uW), which the new devices cannot account for, because none of them switches while PD is low. The power-down figure is 0.27, 0.17 and 0.22 uA above those runs at tt 250 MS/s, tt 300 MS/s and ss_cold 250 MS/s, and 1.73 uA below at ss_cold 300 MS/s. The new devices have no path from VDD to VSS. In the old runs the line was still falling by 30 mV within the four-cycle window, which takes about 3 uA of the 10 uA sink from the line instead of the diode, and now the line is flat there. We have not traced why the difference is 0.27 uA rather than about 3 uA, and a long power-down has not been run. From the short deck (60 units, scaled to 55 at the measured slope), ss_hot and ff_cold come to about +2.6 mV and -0.3 mV at 250 MS/s. They have not been run on the converter bench with the final cell.
