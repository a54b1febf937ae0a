# Crossings and mismatch runs

These runs are outside CI. The crossings take the shortest bench of each block once at the corners that the specification's ranges allow beyond the five sign-off corners. The mismatch runs repeat two cases of the design review with 30 fixed-seed samples. Both are simulated on the schematic with estimated wire loads.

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

Run of commit b006b8a on 2026-12-25, 935 CPU-seconds (913 s user and 22 s system, 472 s elapsed). Verdict SIGNOFF FAIL, with two rows missed.

| Row | Limit | ss_1v98_cold | ff_1v62_hot | sf_1v62_cold | sf_1v62_hot | fs_1v62_cold | fs_1v62_hot | tt_passives_high | tt_passives_low |
|---|---|---|---|---|---|---|---|---|---|
| Latch overdrive (V) | above 0 | 0.432 | 0.697 | 0.143 | 0.531 | 0.271 | 0.666 | 0.518 | 0.518 |
| Preamplifier gain, vcm 0.825 V (dB) | at least 20 | 25.4 | 23.2 | 22.9 | 23.7 | 23.9 | 23.8 | 24.6 | 24.6 |
| Preamplifier gain, vcm 1.175 V (dB) | at least 20 | 23.9 | 22.4 | **11.7** | 22.7 | 22.4 | 23.1 | 23.4 | 23.4 |
| Hysteresis, vcm 0.825 V (mV) | at most 1 | 0.079 | 0.078 | 0.057 | 0.084 | 0.069 | 0.092 | 0.078 | 0.078 |
| Hysteresis, vcm 1.175 V (mV) | at most 1 | 0.063 | 0.071 | 0.028 | 0.081 | 0.058 | 0.082 | 0.067 | 0.067 |
| Loop gain, vcm 0.825 V | below 1 | 0.455 | 0.428 | 0.451 | 0.447 | 0.454 | 0.439 | 0.448 | 0.448 |
| Loop gain, vcm 1.175 V | below 1 | 0.464 | 0.428 | -0.082 | 0.433 | 0.451 | 0.442 | 0.452 | 0.452 |
| Decision time from CLKS, vcm 0.825 V (ns) | at most 1.2 | 0.432 | 0.702 | 0.525 | 0.726 | 0.538 | 0.857 | 0.525 | 0.525 |
| Decision time from CLKS, vcm 1.175 V (ns) | at most 1.2 | 0.427 | 0.699 | 0.619 | 0.731 | 0.532 | 0.849 | 0.520 | 0.520 |
| Recovery, vcm 0.825 V (ns) | at most 1.2 | 0.492 | 0.723 | 0.549 | 0.762 | **none** | 0.892 | 0.571 | 0.571 |
| Recovery, vcm 1.175 V (ns) | at most 1.2 | 0.467 | 0.715 | 0.621 | 0.764 | **none** | 0.874 | 0.556 | 0.556 |
| Kickback, steps included (mV) | at most 10 | 4.87 | 4.42 | 4.19 | 3.92 | 4.33 | 3.93 | 4.44 | 5.00 |
| Tap settling (mV) | at most 2 | 1.51 | 0.82 | 0.34 | 0.86 | 1.36 | 1.05 | 1.41 | 0.86 |

- At sf_1v62_cold the preamplifier loses its gain at the top tap (11.7 dB, with a loop gain of -0.08 that shows it out of its operating region). This is the headroom case of design review DR1 with a slow NMOS and a fast PMOS, and it belongs to the slice.
- At fs_1v62_cold the recovery case gives no time at either tap, because a losing output does not fall through mid-supply within the measuring window. This is the case of design review DR13, and it belongs to the slice.
- The decision bench still times its decisions from CLKS. Design review DR11 asks for timing from the CLK pin, which adds the clock driver's delay.
- The ladder holds both of its rows at every crossing. The largest tap error is 1.51 mV at ss_1v98_cold and the largest kick 5.0 mV with low passives.

## Mismatch

We run `make mismatch`, which is `signoff run design/mismatch.toml --only spec -j 2 --out build/mismatch`. The preamp bench runs 30 samples at ff_cold at both end taps (design review DR2), and the latch bench 30 samples at ss_hot (design review DR3). The latch bench drives the latch alone from a 50 ohm differential source at the common mode of a balanced preamplifier (vcm 0.825 V) and finds its trip point by a nine-step binary search over +-128 mV. The latch's share of the offset budget in DR3 is 2.5 mV at the slice input through a preamplifier gain of 10, so we hold its sigma at the latch input to 25 mV.

Run of commit b006b8a on 2026-12-25, 617 CPU-seconds (601 s user and 16 s system, 311 s elapsed). Verdict SIGNOFF PARTIAL, every row met.

| Row | Corner | Limit | Result |
|---|---|---|---|
| Preamplifier gain, each sample, vcm 0.825 V | ff_cold | at least 20 dB | 21.2 to 28.4 dB (mean 24.8 dB) |
| Preamplifier gain, each sample, vcm 1.175 V | ff_cold | at least 20 dB | 20.3 to 26.0 dB (mean 23.3 dB) |
| Hysteresis, each sample | ff_cold | at most 1 mV | 0.035 to 0.107 mV |
| Loop gain, each sample | ff_cold | below 1 | 0.29 to 0.59 |
| Latch trip point at its input, sigma | ss_hot | at most 25 mV | 15.96 mV (mean -0.92 mV, samples -35.8 to 29.3 mV) |

- The loop gain stays below 0.6 in every sample at ff_cold, so the cross-coupled load does not latch under mismatch.
- The lowest gain is 20.3 dB (sample 7 at the top tap), which meets the specification's 20 dB by a small margin.
- The latch's 15.96 mV is about 1.6 mV at the slice input through a gain of 10, inside its 2.5 mV share. The common mode of the balanced preamplifier lies between 1.013 and 1.063 V over the samples.
