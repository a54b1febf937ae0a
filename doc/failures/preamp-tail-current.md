# Slice: offset sigma near 5 mV at every corner, and a starved bottom-tap slice

## What failed

After the neutralizing dummies went to 0.15 um, the offset bench (`signoff sim signoff/saarl.toml offset`, 30 samples, hand run on 2026-12-27) gave 5.35 / 4.81 mV at tt, 6.14 / 5.26 mV at ss_hot, 5.89 / 5.20 mV at ff_cold and 7.23 / 6.50 mV at ss_cold (bottom / top tap), against 5 mV. The dummies themselves did not move it: on the same draws, with only the dummies put back to 0.5 um, the figures were the same within 0.1 mV. The drawn slice's new device order gave the kit's fixed-seed mismatch another set of samples, and on those the slice, whose sigma lies near 5 mV at tt, ss_hot and ff_cold, missed where the previous set had met (design-failure note on the converter input kick, What it costs).

## Cause

The offset was read group by group on those 30 draws at tt, with the mismatch of one group of devices kept and every other device of the slice given a copy of the kit's model without mismatch (run folders edited), bottom / top tap:

| Group | Offset sigma (mV) |
|---|---|
| Input pair | 1.81 / 1.44 |
| Diode and cross-coupled loads with the bleeders | 3.08 / 3.16 |
| Bleeders alone | 0.71 / 0.88 |
| M9 and M10 | 0.85 / 0.86 |
| Rest of the latch | 3.48 / 3.03 |
| Everything else (tail, equalizer, clamp, pull-downs, dummies) | 0.24 / 0.21 |

The loads at 0.16 um (1 um2 a side) and the latch's own devices carry almost all of it, and both reach the input through the pair's gm: the latch behind a preamplifier gain of about 2 at the CLKS edge, the loads as their current mismatch over the pair's gm.

## Attempts

On the same 30 draws at tt (the present netlist's devices widened in place, so every device keeps its draw), bottom / top tap:

| Change | Offset sigma (mV) | Note |
|---|---|---|
| None | 5.35 / 4.81 | |
| Diode and cross-coupled loads twice as wide, and the balance replica with them | 6.59 / 5.82 | the balance rises with the lower current density, and M9, M10 carry less |
| M9, M10 1.5 times as wide | 4.72 / 4.19 | more gate on PREP and PREN, which costs the ss_hot decision (design-failure note on the M9, M10 current) |
| Tail 80 instead of 60 uA, bleeders 35 instead of 25 uA a side (loads still at 5 uA) | 4.32 / 3.85 | 4.26 / 3.79 at ss_hot, 4.69 / 4.20 at ff_cold, 5.18 / 4.94 at ss_cold |

The larger tail raises the pair's gm against the same loads, so both the latch's share and the loads' share fall. Carried into the cells, it failed twice before the fix below:

- Bleeders of five 2.8 um units: at sf, 1.62 V, -40 C they took 1.31 times their old current instead of 1.4, the loads' extra current pulled the balance 18 mV down, and the top-tap pair there, 0.11 V from drain to source, fell to 18.8 dB (crossings preamp bench, against 20.0 dB before). Longer bleeders (4.2/1.5 and 5.6/2 um, with the reference) gave 18.8 and 18.9 dB, so their output conductance was not the cause. Seven units of the reference's own 2/1 um gave 20.8 dB.
- Tail units of the 4/0.5 um mirror unit: on the offset bench one sample in 30 (sample 4) had no trip point at the bottom tap at tt, ff_cold and ss_cold. Its bottom-tap tail carried 74.4 uA against 81.5 uA at the top tap, because the tail has only 0.25 V across it at the bottom tap and the 0.5 um units lose 7% to channel-length modulation there, and the bias block's two small references (the NBIAS diodes and the PBIAS reference leg), shared by every slice, moved the bleeders up against the tails, so the bottom-tap loads were left with 2.8 uA for both sides and both outputs sat 0.36 V above their balance. Sample 4 had also been the one without a trip point at ss_cold before the tail grew.

## The fix

- The mirror unit B1 goes from 4/0.5 um in two fingers to 8/1 um in one: the same W/L, so the same Vgs and the same current at every copy, with half the channel-length modulation and four times the area of every reference. This covers the NBIAS diodes, the PBIAS reference leg and the balance replica's sink in the bias block and every tail unit; the clamp line's 0.42/5 um sink keeps its 95th of the unit's W/L.
- Each tail is eight units (80 uA, 40 uA a side) and each side's bleeders seven units of 2/1 um (35 uA), so the loads still carry about 5 uA and the balance stays where the top-tap pair at sf, 1.62 V, -40 C needs it.
- The wake-up cancellation B6 grows with the bleeders' gate area, 77 units instead of 55.
- The drawn slice has the tail as one row of eight 8/1 um fingers and the bleeders as one row of fourteen; DRC and LVS pass at 3002.1 um2 (2877.3 before).

## Figures

Offset bench on the drawn slice (`signoff sim signoff/saarl.toml offset`, 30 samples, hand run on 2026-12-27; another set of draws again, since the netlist changed), bottom / top tap: tt 3.11 / 3.73 mV, ss_cold 4.13 / 4.68 mV, ss_hot 3.33 / 4.03 mV, ff_cold 3.46 / 3.94 mV, ff_hot 2.52 / 3.16 mV, every sample with a trip point. At 300 MS/s 4.60 / 5.46 mV at ss_cold and 4.21 / 5.02 mV at ss_hot. Preamp bench: DC gain at least 24.8 dB at the five corners (23.3 dB before) and 21.4 dB at sf, 1.62 V, -40 C, top tap (20.0 dB before); loop gain at most 0.38, hysteresis at most 0.17 mV. Latch overdrive at ss_cold 0.132 V (sizing bench). The planted cross-coupled-load fault still fails both of its rows (hysteresis 0.38 to 1.21 mV, 4 of 10 runs above 1 mV; loop gain 0.69 to 1.001, 1 of 10 above 1).

The price is power: the converter bench reads 8.83 mW at tt against 8.57 mW with the 60 uA tails, and the power bench 7.34 mW for the fifteen slices against 7.06 mW (CI runs of commits 1b53c94 and de6e979), against a supply power row that was already missed.
