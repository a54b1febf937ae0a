# Crossings and mismatch runs

These runs are outside CI. The crossings take the shortest bench of each block once at the corners that the specification's ranges allow beyond the five sign-off corners. The mismatch runs repeat two cases of the design review with 30 fixed-seed samples. Both were first simulated on the schematic with estimated wire loads. The crossings were then rerun with the slice from its layout.

## Crossings

We run `make crossings`, which is `signoff run design/crossings.toml --only spec -j 2 --out build/crossings`. The sizing bench covers the bias, preamplifier and latch operating points, the preamp bench the preamplifier, the decision bench the slice with its SR latch and the clock driver, and the kickback bench the ladder (the run held at 0.8125 V, which carries the full-scale steps). Only the 250 MS/s rows are run. The converter bench is not run at the crossings.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| ss_1v98_cold | ss | 1.98 V | -40 C | high |
| ff_1v62_hot | ff | 1.62 V | 125 C | low |
| sf_1v62_cold | sf | 1.62 V | -40 C | typical |
| sf_1v62_hot | sf | 1.62 V | 125 C | typical |
| fs_1v62_cold | fs | 1.62 V | -40 C | typical |
| fs_1v62_hot | fs | 1.62 V | 125 C | typical |
| tt_passives_high | tt | 1.8 V | 27 C | high |
| tt_passives_low | tt | 1.8 V | 27 C | low |

Run of commit a5e81b7 on 2026-12-25 (the ladder branch with the slice devices of commit ec7e02f merged), 912 CPU-seconds (890 s user and 22 s system, 458 s elapsed). Verdict SIGNOFF FAIL, with two rows missed.

| Row | Limit | ss_1v98_cold | ff_1v62_hot | sf_1v62_cold | sf_1v62_hot | fs_1v62_cold | fs_1v62_hot | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| Latch overdrive (V) | above 0 | 0.432 | 0.697 | 0.143 | 0.531 | 0.271 | 0.666 | 0.518 | 0.518 |
| Preamplifier gain, vcm 0.825 V (dB) | at least 20 | 29.2 | 25.7 | 25.3 | 26.3 | 26.9 | 26.4 | 27.7 | 27.7 |
| Preamplifier gain, vcm 1.175 V (dB) | at least 20 | 26.3 | 24.4 | **13.1** | 24.5 | 24.5 | 25.1 | 25.7 | 25.7 |
| Hysteresis, vcm 0.825 V (mV) | at most 1 | 0.094 | 0.079 | 0.056 | 0.084 | 0.074 | 0.095 | 0.085 | 0.085 |
| Hysteresis, vcm 1.175 V (mV) | at most 1 | 0.064 | 0.066 | 0.022 | 0.069 | 0.054 | 0.078 | 0.065 | 0.065 |
| Loop gain, vcm 0.825 V | below 1 | 0.380 | 0.389 | 0.417 | 0.408 | 0.409 | 0.389 | 0.401 | 0.401 |
| Loop gain, vcm 1.175 V | below 1 | 0.427 | 0.397 | -0.124 | 0.399 | 0.420 | 0.410 | 0.421 | 0.421 |
| Decision time from the CLK pin, vcm 0.825 V (ns) | at most 1.2 | 0.427 | 0.652 | 0.548 | 0.707 | 0.524 | 0.763 | 0.506 | 0.506 |
| Decision time from the CLK pin, vcm 1.175 V (ns) | at most 1.2 | 0.422 | 0.652 | 0.656 | 0.713 | 0.520 | 0.761 | 0.502 | 0.502 |
| Recovery, vcm 0.825 V (ns) | at most 1.2 | 0.467 | 0.650 | 0.566 | 0.713 | **none** | 0.764 | 0.531 | 0.531 |
| Recovery, vcm 1.175 V (ns) | at most 1.2 | 0.435 | 0.650 | 0.658 | 0.710 | **none** | 0.760 | 0.511 | 0.511 |
| Kickback, steps included (mV) | at most 10 | 5.15 | 4.42 | 4.78 | 4.04 | 4.64 | 3.90 | 4.63 | 5.10 |
| Tap settling (mV) | at most 2 | 1.58 | 1.04 | 0.99 | 1.17 | 1.48 | 1.13 | 1.47 | 0.98 |

- At sf_1v62_cold the preamplifier loses its gain at the top tap (13.1 dB, with a loop gain of -0.12 that shows it out of its operating region). This is the headroom case of design review DR1. In the kit's sf section the NMOS is the faster and the PMOS the slower device, so the loads need their largest Vsg here (design review DR19), and it belongs to the slice.
- At fs_1v62_cold the recovery case gives no time at either tap, because a losing output does not fall through mid-supply within the measuring window. This is the case of design review DR13, and it belongs to the slice.
- The ladder holds both of its rows at every crossing. The largest tap error is 1.58 mV and the largest kick 5.2 mV, both at ss_1v98_cold.

### On the extracted slice

Run of commit e527b6b on 2026-12-25, with the slice's layout key added to `design/crossings.toml`, so the decision and kickback benches simulate the extracted slice of commit 9c1eea0 (equalizer in rows of its own). The preamplifier and sizing benches stay on the schematic. 1156 CPU-seconds (1132 s user and 24 s system, 582 s elapsed). Verdict SIGNOFF FAIL, with three rows missed, all at the two cold crossings that were missed before.

| Row | Limit | ss_1v98_cold | ff_1v62_hot | sf_1v62_cold | sf_1v62_hot | fs_1v62_cold | fs_1v62_hot | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| Latch overdrive (V) | above 0 | 0.453 | 0.732 | 0.151 | 0.560 | 0.285 | 0.699 | 0.543 | 0.543 |
| Preamplifier gain, vcm 0.825 V (dB) | at least 20 | 29.2 | 25.7 | 25.3 | 26.3 | 26.8 | 26.4 | 27.7 | 27.7 |
| Preamplifier gain, vcm 1.175 V (dB) | at least 20 | 26.4 | 24.4 | **13.1** | 24.6 | 24.5 | 25.1 | 25.7 | 25.7 |
| Hysteresis, vcm 0.825 V (mV) | at most 1 | 0.123 | 0.105 | 0.074 | 0.112 | 0.097 | 0.124 | 0.113 | 0.113 |
| Hysteresis, vcm 1.175 V (mV) | at most 1 | 0.084 | 0.087 | 0.027 | 0.091 | 0.070 | 0.102 | 0.085 | 0.085 |
| Loop gain, vcm 0.825 V | below 1 | 0.381 | 0.389 | 0.417 | 0.408 | 0.409 | 0.391 | 0.401 | 0.401 |
| Loop gain, vcm 1.175 V | below 1 | 0.428 | 0.398 | -0.124 | 0.398 | 0.420 | 0.411 | 0.420 | 0.420 |
| Decision time from the CLK pin, vcm 0.825 V (ns) | at most 1.2 | 0.623 | 0.858 | 0.806 | 0.933 | 0.813 | 1.014 | 0.711 | 0.711 |
| Decision time from the CLK pin, vcm 1.175 V (ns) | at most 1.2 | 0.609 | 0.852 | **none** | 0.934 | 0.790 | 0.998 | 0.701 | 0.701 |
| Recovery, vcm 0.825 V (ns) | at most 1.2 | 0.699 | 0.868 | 0.819 | 0.986 | **none** | 1.038 | 0.796 | 0.796 |
| Recovery, vcm 1.175 V (ns) | at most 1.2 | 0.711 | 0.862 | **none** | 0.996 | **none** | 1.042 | 0.790 | 0.790 |
| Kickback, steps included (mV) | at most 10 | 4.81 | 4.32 | 5.98 | 4.09 | 4.28 | 3.57 | 4.41 | 4.96 |
| Tap settling (mV) | at most 2 | 1.63 | 1.06 | 1.23 | 1.52 | 1.78 | 1.38 | 1.65 | 1.24 |

- At sf_1v62_cold the top-tap slice takes +2 mV for a negative input, in the plain case and after a full-scale low cycle, so it carries more than 2 mV of systematic offset there. The preamplifier has no gain at this crossing (the DR1 headroom case above), which leaves the latch's own imbalance at the input.
- At fs_1v62_cold the recovery case still gives no time, as before.
- Every other row holds, with the extracted slice's decision between 0.61 and 1.01 ns.

### After the bench-load fix

Run of commit 23e3296 on 2026-12-26, after the benches took the other slices' real clock loads, the clock driver's CLKS stage was widened and the benches' reference came to sense the ladder ends. The slice is the extracted one of the present layout. 1026 CPU-seconds (1004 s user and 22 s system, 517 s elapsed). Verdict SIGNOFF FAIL, with three rows missed. The latch overdrive, preamplifier gain, hysteresis and loop gain are those of the table above, since their cells have not changed.

| Row | Limit | ss_1v98_cold | ff_1v62_hot | sf_1v62_cold | sf_1v62_hot | fs_1v62_cold | fs_1v62_hot | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| Decision time from the CLK pin, vcm 0.825 V (ns) | at most 1.2 | 0.625 | 0.868 | 0.814 | 0.938 | 0.817 | 1.034 | 0.708 | 0.708 |
| Decision time from the CLK pin, vcm 1.175 V (ns) | at most 1.2 | 0.612 | 0.862 | **none** | 0.938 | 0.796 | 1.015 | 0.702 | 0.702 |
| Recovery, vcm 0.825 V (ns) | at most 1.2 | **none** | 0.878 | 0.831 | 1.011 | **none** | 1.064 | 0.903 | 0.903 |
| Recovery, vcm 1.175 V (ns) | at most 1.2 | **none** | 0.872 | **none** | 1.013 | **none** | 1.075 | 0.823 | 0.823 |
| Kickback, steps included (mV) | at most 10 | 3.97 | 3.72 | 5.12 | 3.48 | 3.61 | 3.06 | 3.66 | 4.18 |
| Tap settling (mV) | at most 2 | 1.54 | 1.17 | 1.37 | 1.51 | 1.71 | 1.36 | 1.55 | 1.33 |

- The recovery case now fails at ss_1v98_cold as well, at both taps (design-failure note on the recovery at ss, 1.98 V). After a full-scale low cycle the slice decides low again on +2 mV, while the full-scale high case recovers.
- At sf_1v62_cold and fs_1v62_cold the misses are those of the run above.

We reran the decks of three of these runs by hand with the preamplifier outputs saved (ngspice on a copy of each run folder's deck, with added measures). The preamplifier's differential output (PREP - PREN) of the recovering slices reads as follows.

| Crossing, vcm | Old input | At the end of the EQS pulse | At the rising CLKS edge | Slice held at +2 mV, at that edge |
|---|---|---|---|---|
| ss_1v98_cold, 0.825 V | 0.8 V | -10.5 mV | -0.6 mV | +7.2 mV |
| ss_1v98_cold, 0.825 V | 1.2 V | +15.4 mV | +5.6 mV | |
| ss_1v98_cold, 1.175 V | 0.8 V | -15.9 mV | -4.2 mV | +7.6 mV |
| ss_1v98_cold, 1.175 V | 1.2 V | +6.6 mV | -3.0 mV | |
| fs_1v62_cold, 0.825 V | 0.8 V | -102 mV | -75 mV | +6.0 mV |
| fs_1v62_cold, 0.825 V | 1.2 V | +67 mV | +53 mV | |
| tt_passives_high, 0.825 V | 0.8 V | -4.5 mV | +3.3 mV | +7.3 mV |
| tt_passives_high, 0.825 V | 1.2 V | +1.4 mV | -5.4 mV | |

- On 2 mV the preamplifier moves its output by only 6 to 8 mV in the 1.1 ns between the end of the pulse and the rising edge, so a residual of more than a few millivolts of the old sign at the end of the pulse is still there at the edge. At tt it is 1.4 to 4.5 mV. At ss_1v98_cold it is 6.6 to 15.9 mV, and at fs_1v62_cold, where the equalizer's PMOS half is slow, 67 to 102 mV.
- At ss_1v98_cold, vcm 0.825 V, the high case decides right from +5.6 mV of the old sign and the low case decides wrong from -0.6 mV, so the slice's own imbalance at this crossing also favours the low decision by a few millivolts at the preamplifier output.
- The remedy is a stronger equalization at the cold crossings, the same as for the recovery row at ss_hot and for fs_1v62_cold (design-failure note on the equalizer at fs), whose pull-down charge raised the ff_cold kickback before. The ff_cold kickback is now 5.22 mV against 10 mV (CI run of commit 476407f), which may leave room for it. No such change was tried after this run.

### On the cells of the second cut

Run of commit d462216 on 2026-12-26 (`make crossings JOBS=6`): the shared bleeder reference with its wake-up cancellation, loads at 0.16 um, M9 and M10 in 2.1 um fingers, M13 and M14 at 10/0.5 um, and the slice drawn and extracted with those devices; the equalizer and the clock driver are the first cut's. The decision bench now carries the alternating 2 mV slices, so decision_time is the worse of the held and the alternating history at both taps, and the full-scale history stays in the recovery row. 1167 CPU-seconds (1136 s user and 32 s system, 242 s elapsed). Verdict SIGNOFF FAIL, with two rows missed at two crossings.

| Row | Limit | ss_1v98_cold | ff_1v62_hot | sf_1v62_cold | sf_1v62_hot | fs_1v62_cold | fs_1v62_hot | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| Latch overdrive (V) | above 0 | 0.441 | 0.722 | 0.141 | 0.552 | 0.272 | 0.688 | 0.532 | 0.532 |
| Preamplifier gain, vcm 0.825 V (dB) | at least 20 | 28.7 | 24.8 | 24.7 | 25.7 | 26.2 | 25.1 | 27.1 | 27.1 |
| Preamplifier gain, vcm 1.175 V (dB) | at least 20 | 25.8 | 23.7 | 20.0 | 24.2 | 24.0 | 24.2 | 25.1 | 25.1 |
| Hysteresis, worse tap (mV) | at most 1 | 0.175 | 0.147 | 0.106 | 0.162 | 0.134 | 0.163 | 0.161 | 0.161 |
| Loop gain, worse tap | below 1 | 0.420 | 0.385 | 0.409 | 0.397 | 0.414 | 0.393 | 0.410 | 0.410 |
| Decision, held and alternating, vcm 0.825 V (ns) | at most 1.2 | 0.662 | 0.920 | 0.821 | 1.01 | **none** | 1.07 | 0.808 | 0.808 |
| Decision, held and alternating, vcm 1.175 V (ns) | at most 1.2 | 0.623 | 0.917 | 0.994 | 1.01 | 0.982 | 1.05 | 0.763 | 0.763 |
| Recovery, vcm 0.825 V (ns) | at most 1.2 | **none** | 0.924 | 0.842 | 1.10 | **none** | 1.10 | 0.962 | 0.962 |
| Recovery, vcm 1.175 V (ns) | at most 1.2 | **none** | 0.924 | 0.954 | 1.09 | **none** | 1.10 | 0.860 | 0.860 |
| Old sign after full scale, worse tap (mV) | 5, a target | 26.7 | 0.62 | 0.91 | 2.99 | 84 | 0.38 | 4.36 | 4.36 |
| Old sign after alternating 2 mV, worse tap (mV) | 5, a target | 2.24 | 0.11 | 0.43 | 0.23 | 8.53 | 0.08 | 3.31 | 3.31 |
| Held common mode against its balance, worse tap (mV) | 30, a target | -279 | -198 | -237 | -197 | -207 | -170 | -225 | -225 |
| Kickback, steps included (mV) | at most 10 | 3.53 | 3.34 | 4.07 | 3.08 | 3.24 | 2.79 | 3.26 | 3.67 |
| Tap settling (mV) | at most 2 | 1.45 | 1.12 | 1.49 | 1.43 | 1.57 | 1.27 | 1.43 | 1.22 |

- At sf_1v62_cold the top tap now keeps 0.11 V across its pair and 20.0 dB of gain (13.1 dB before), and the slice decides and recovers at both taps on the decision bench, with a separate input for each slice. The gain margin is 0.01 dB. On the whole converter, fed through its 50 ohm input, the end slices decide a 2 mV input below their tap wrongly at this crossing, and the upper transitions fall early.
- At fs_1v62_cold the recovery case still keeps the old sign at both taps (61 to 84 mV left when EQS ends), and the alternating case at the bottom tap gives no decision (8.5 mV of the old sign left). At ss_1v98_cold the recovery case keeps the old sign at both taps (23 to 27 mV left). Both belong to the equalizer, which is still the first cut's (design-failure note on the equalizer's second cut), and stand in `signoff/pending`.
- The held common mode sits 0.17 to 0.28 V below its balance when EQS ends at every crossing, the case of design review DR18.

The run above took the clock driver's kit cells from the kit's plain netlists and had 3 um latch reset switches. Only the converter-level decision bench was rerun at ss_1v98_cold, three times (`signoff sim design/crossings.toml decision --corner ss_1v98_cold`, 2026-12-27). With the clock driver's kit cells as laid out, the bottom tap decided 2 mV in 0.703 ns and recovered after full scale in 0.757 ns, and at the top tap a 2 mV input below the tap was decided as above and the recovery case kept the old sign. With the present clock driver of our own devices and 6 um reset switches (design-failure note on the clock driver's kit cells), both taps decided in 0.68 and 0.72 ns and recovered in 0.70 and 0.72 ns. With the output clamp and the 0.6/0.6 um pull-downs of the design-failure note on the converter input kick (third rerun, 2026-12-27), both taps decide in 0.638 and 0.642 ns and recover in 0.641 and 0.680 ns, so the recovery row that this crossing missed above is met there on the decision bench. The other crossings and benches were not rerun with these cells.

### Decision bench on the present cells

Run of the converter-level decision bench alone at all eight crossings (`signoff sim design/crossings.toml decision`, 2026-12-27) on the cells of commit 1b53c94: the clock driver of our own devices, 6 um reset switches, the output clamp on its VCLAMP line, 0.6/0.6 um pull-downs, neutralizing dummies of 0.15 um and 80 uA tails on 8/1 um mirror units (design-failure notes on the converter input kick and on the preamplifier's tail current). The bench is the whole converter with its fifteen extracted slices on one VIN pin through 50 ohm. Worst of the held and alternating 2 mV cases at each tap; none means a 2 mV input decided with the wrong sign, or a recovery case that kept the old sign.

| Row | Limit | ss_1v98_cold | ff_1v62_hot | sf_1v62_cold | sf_1v62_hot | fs_1v62_cold | fs_1v62_hot | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| Decision, vcm 0.825 V (ns) | at most 1.2 | 0.625 | 0.961 | 0.863 | 0.986 | 0.832 | 1.089 | 0.727 | 0.728 |
| Decision, vcm 1.175 V (ns) | at most 1.2 | 0.629 | 0.982 | 0.935 | 0.993 | 0.815 | 1.103 | 0.730 | 0.731 |
| Recovery, vcm 0.825 V (ns) | at most 1.2 | 0.681 | 1.033 | 0.928 | 1.062 | **none** | 1.144 | 0.784 | 0.787 |
| Recovery, vcm 1.175 V (ns) | at most 1.2 | 0.642 | 0.984 | 0.941 | 0.995 | **none** | 1.103 | 0.733 | 0.735 |
| VIN against its source at the CLK edge, worse case (mV) | | 1.71 | 0.95 | 1.81 | 0.88 | 1.66 | 0.81 | 1.31 | 1.32 |
| Preamplifier output at the CLKS edge, held case, vcm 1.175 V (mV) | | 4.26 | 1.43 | 0.20 | 3.95 | 4.91 | 1.09 | 5.31 | 5.23 |

- At sf_1v62_cold the top-tap slice decides -2 mV right in 0.935 ns. With the dummies at 0.5 um and 60 uA tails the pin sat 3.94 mV off its source there and the case was decided as above; with the dummies at 0.15 um and 60 uA tails it was decided right in 1.110 ns with -0.77 mV at the CLKS edge. The preamplifier now hands the latch 0.20 mV of the right sign at the edge, still a thin margin.
- At fs_1v62_cold the recovery case still keeps the old sign after full scale low at both taps and after full scale high at the bottom tap (crossing_fs_cold_recovery).
- The other crossings decide and recover within 1.15 ns.

## Mismatch

We run `make mismatch`, which is `signoff run design/mismatch.toml --only spec -j 2 --out build/mismatch`. The preamp bench runs 30 samples at ff_cold at both end taps (design review DR2), and the latch bench 30 samples at ss_hot (design review DR3). The latch bench drives the latch alone from a 50 ohm differential source at the common mode of a balanced preamplifier (vcm 0.825 V) and finds its trip point by a nine-step binary search over +-128 mV. The latch's share of the offset budget in DR3 is 2.5 mV at the slice input through a preamplifier gain of 10, so we hold its sigma at the latch input to 25 mV.

Run of commit a5e81b7 on 2026-12-25, 563 CPU-seconds (550 s user and 13 s system, 284 s elapsed). Verdict SIGNOFF PARTIAL, every row met.

| Row | Corner | Limit | Result |
|---|---|---|---|
| Preamplifier gain, each sample, vcm 0.825 V | ff_cold | at least 20 dB | 22.5 to 35.2 dB (mean 28.9 dB) |
| Preamplifier gain, each sample, vcm 1.175 V | ff_cold | at least 20 dB | 21.3 to 30.4 dB (mean 26.0 dB) |
| Hysteresis, each sample | ff_cold | at most 1 mV | 0.034 to 0.162 mV |
| Loop gain, each sample | ff_cold | below 1 | -0.004 to 0.58 |
| Latch trip point at its input, sigma | ss_hot | at most 25 mV | 7.67 mV (mean 0.18 mV, samples -18.8 to 15.8 mV) |

- The loop gain stays below 0.6 in every sample at ff_cold, so the cross-coupled load does not latch under mismatch.
- The lowest gain is 21.3 dB, at the top tap.
- The latch's 7.67 mV is about 0.8 mV at the slice input through a gain of 10, inside its 2.5 mV share. The common mode of the balanced preamplifier lies between 1.009 and 1.091 V over the samples.
- The same runs on commit b006b8a, before the slice devices of commit ec7e02f, gave a lowest gain of 20.3 dB, a loop gain of at most 0.59 and 15.96 mV of latch sigma.

### On the present cells

Run of commit 23e3296 on 2026-12-26, with the preamplifier and latch of the drawn slice (latch M13 and M14 at 12 um, the tail as three 2 um instances, the equalizer 1.5 times wider), as schematics. 2014 CPU-seconds (1993 s user and 21 s system, 1007 s elapsed). Verdict SIGNOFF PARTIAL, every row met.

| Row | Corner | Limit | Result |
|---|---|---|---|
| Preamplifier gain, each sample, vcm 0.825 V | ff_cold | at least 20 dB | 22.5 to 35.2 dB (mean 28.9 dB) |
| Preamplifier gain, each sample, vcm 1.175 V | ff_cold | at least 20 dB | 21.3 to 30.4 dB (mean 26.0 dB) |
| Hysteresis, each sample | ff_cold | at most 1 mV | 0.045 to 0.219 mV |
| Loop gain, each sample | ff_cold | below 1 | -0.004 to 0.58 |
| Latch trip point at its input, sigma | ss_hot | at most 25 mV | 7.67 mV (mean -1.40 mV, samples -18.75 to 17.25 mV) |

- The preamplifier figures are those of the run of commit a5e81b7 except the hysteresis, whose largest sample rose from 0.162 to 0.219 mV. The hysteresis of the crossings tables rose in the same way between commits a5e81b7 and e527b6b, and we have not traced which device change moved it.
- The latch's sigma is the same to three digits as before, from other sample values. The common mode of the balanced preamplifier lies between 0.991 and 1.144 V over the samples.

### On the cells of the second cut

Run of commit d462216 on 2026-12-26 (`make mismatch JOBS=6`), with loads at 0.16 um, M9 and M10 in 2.1 um fingers, M13 and M14 at 10/0.5 um and the shared bleeder reference, as schematics; the preamp bench now carries the extracted PREP and PREN wiring and reads the loop gain from AC injections. 2989 CPU-seconds (2967 s user and 22 s system, 667 s elapsed, beside another run). Verdict SIGNOFF PARTIAL, every row met.

| Row | Corner | Limit | Result |
|---|---|---|---|
| Preamplifier gain, each sample, vcm 0.825 V | ff_cold | at least 20 dB | 23.4 to 33.7 dB (mean 27.2 dB) |
| Preamplifier gain, each sample, vcm 1.175 V | ff_cold | at least 20 dB | 22.2 to 32.9 dB (mean 24.8 dB) |
| Hysteresis, each sample | ff_cold | at most 1 mV | 0.073 to 0.264 mV |
| Loop gain, each sample | ff_cold | below 1 | -0.33 to 0.49 |
| Latch trip point at its input, sigma | ss_hot | at most 25 mV | 11.36 mV |

- The latch's sigma rose from 7.67 to 11.36 mV, because M13 and M14 have a third less gate area (10/0.5 against 12/0.6 um). Through the preamplifier it is about 1.1 mV at the slice input, inside its 2.5 mV share.
- One sample at the bottom tap reads a loop gain of -0.33. The bench's formula assumes a symmetric cell, and with a sample's offset the outputs at equal inputs sit apart, so a common-mode and a differential injection no longer separate cleanly. The larger of the two operating points is kept, and every sample stays below 0.49.
