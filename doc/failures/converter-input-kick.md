# Converter: 2 mV decided wrong with all fifteen slices on the shared input

The decision limit is now reached on the whole converter at the five corners and at the eight crossings: an output clamp on a replica VCLAMP line, weaker pull-downs and neutralizing dummies of minimum length decide every 2 mV case right, and the larger tail of the design-failure note on the preamplifier's tail current brought the worst to 1.147 ns (ss_hot, tap 15). At ff_hot, tap 15, the preamplifier's output at the CLKS edge is still near zero (-0.01 mV) and the sign there is won after the edge, and at sf, 1.62 V, -40 C, tap 15, it is 0.20 mV, so the margin there is thin (Figures).

## What failed

With the whole converter as the top level wires it (fifteen extracted slices on the one VIN pin fed through 50 ohm, the ladder's decoupled taps as their references), the first cut's equalizer decided a 2 mV input below the tap as above at ff_hot at both end taps and at ss_cold at tap 15, so the decision row had no value there, and ss_hot took 1.208 ns (tap 1) and 1.253 ns (tap 15); ss, 1.98 V, -40 C decided in 0.68 and 0.72 ns. The VIN pin sat 1.5 to 2.5 mV above its source at the CLK edge, 5.1 mV at ss_cold at tap 15 (`signoff sim signoff/saarl.toml decision`, and `signoff sim design/crossings.toml decision --corner ss_1v98_cold`, with the clock driver of our own devices and the 6 um reset switches of the design-failure note on the clock driver's kit cells). With the clock driver's kit cells taken from the kit's plain netlists the row failed only at ff_hot and at ss_cold at tap 15; with those cells as laid out also at ss_hot (1.207 and 1.274 ns) and at ss, 1.98 V, -40 C. The earlier decision bench gave every slice its own 50 ohm input and every tap its own 50 ohm feed, so the disturbance landed on both inputs alike and cancelled.

## Cause

Every slice's preamplifier outputs were read at the CLK edge in a copy of the ff_hot run folder, rerun with all outputs saved. In the held case at tap 1 the fourteen other slices are steered. Their high outputs were climbing at 0.19 V/ns and their low outputs falling at 0.04 V/ns when CLK rose. The pair device of the VIN side couples VIN to one output and its neutralizing dummies to the other, so a move of both outputs in the same direction reaches VIN twice and is not neutralized. Fourteen slices with about 12 fF of overlap each and a common-mode climb of 0.075 V/ns give about 25 uA, 1.3 mV across the 50 ohm source, as seen.

The climb comes from the equalizer. Every pulse shorts each steered slice's outputs, and the pull-downs of every slice, steered or held, then drag the shorted common mode 0.2 to 0.3 V below its balance. After the pulse the high output of each steered slice rises from there towards VDD, pushed only by its bleeder and cross-coupled device, and it is still rising through the amplifying window. At ss_cold EQS also ends only 0.23 to 0.53 ns before CLKS, so the preamplifier hands the latch 1.4 to 1.7 mV for 2 mV and the disturbance decides the sign.

## Why the common mode cannot simply stay at its balance

The same undershoot is what holds the offset rows. M9 and M10 share the loads' source-gate voltage, so their current at the decision falls steeply as the preamplifier's common mode rises towards its balance. The latch alone (`benches/latch.sp` with its common mode moved, 30 samples at tt, a scratch configuration outside the repository) has an input-referred offset sigma of 17.4 mV at the balance, 6.4 mV 0.1 V below it and 3.65 mV 0.2 V below it. With the common mode at the balance when CLKS rises, a preamplifier gain of 6 to 7 at the decision leaves 2.5 to 3 mV of latch offset at the input.

A second weakness showed at the bottom tap at ss_cold, with the tails of that time (60 uA from 4/0.5 um units; the design-failure note on the preamplifier's tail current mends it). The loads carry only the tail's current less the bleeders', and there the tail has about 0.2 V across it. In one of the 30 samples the loads carry almost nothing at the operating point, both outputs sit near 1.1 V against a balance of 0.71 V, M9 and M10 are off, and the first decision after the operating point follows the latch's own mismatch for any input within 32 mV. Held for a second cycle the same slice decides right (common mode 0.68 V at the edge), because each pulse takes charge off its outputs. The first cut's pull-downs take enough in one pulse.

## Attempts

All were runs of copies of the decision or offset bench's run folders with the extracted slice edited (devices removed or added with estimated junction areas), the clock driver replaced in the folder's cells, or an ideal source standing in for a part that was not yet designed. "VIN" is the pin's error against its source at the CLK edge of the 2 mV cycles.

| Change | Result |
|---|---|
| Pull-downs removed | VIN -0.25 mV at ff_hot, every decision right there; at ss_cold the shorted common mode of the steered slices stays 0.3 V above its balance, M9 and M10 are off, and slices 3 to 15 decide wrong |
| Ideal common-mode pull-down to the balance (3 mS up to 200 uA a side during EQ, a behavioural source for diagnosis) | VIN +1.0 to 1.3 mV at ss_cold, +0.5 mV at tt, +0.17 mV at ff_hot: the steered slices now climb from the balance. The alternating case misses at ss_cold, with 0.53 ns to amplify |
| An early ideal EQ pulse (0.3 to 0.9 ns after the falling edge) with that pull-down | the losing latch node reaches VDD only 1.2 ns after the falling edge with 3 um reset switches, after EQ ends, and its rise through M9 or M10 leaves 10 to 25 mV of the old sign: every alternating case wrong |
| Reset switches 9 um, early ideal EQ, ideal pull-down | every decision right at the five corners, VIN at most 0.9 mV; 1.17 to 1.23 ns at ss_hot |
| The first cut's pull-downs with the early EQ and 9 um switches | VIN +2.0 to 2.5 mV at tt and the fast corners, 2 mV below the tap decided wrong |
| PMOS common-mode detector against a balance line, by current subtraction (schematic slice) | the pull-down gate needs 0.7 ns to reach the NMOS threshold at ss_cold, because the detector runs at the loads' density, 0.1 uA a square: no effect within the pulse |
| Output clamp between the outputs (12 um PMOS on an ideal VCLAMP), no pull-down, early EQ, 9 um | VIN about -0.2 mV at tt, the fast corners and ss_hot; 1.22 to 1.24 ns at ss_hot, and a 2 mV input after full scale keeps the old sign (common mode 0.13 V above its balance) |
| A trial design of an earlier step (the clamp below on its VCLAMP line, P8 at 0.6/0.6 um, 7 um reset switches and an EQS of its own that started 0.31 ns after the falling CLK pin edge at ss_cold; not kept) with its pull-downs replaced by the ideal pull-down to the balance | offset sigma at tt 5.98 (bottom) and 3.33 mV (top) |
| That trial design with a constant pull-down current through the whole pulse instead (50 or 100 uA a side, ideal) | offset sigma at tt 4.71 / 3.22 and 4.09 / 3.79 mV, but VIN 1.0 to 1.75 mV, 1.25 ns at ss_hot, and at 100 uA the top-tap pair at ss_cold leaves its operating region |
| That trial design, with P8 at 0.42/0.7, 0.6/0.6, 0.84/0.5 and 1.2/0.5 um, with the clamp at 24 um, and with the pulse 0.1 ns longer or shorter at ss_cold | bottom-tap offset sigma at ss_cold 5.1 to 7.7 mV, one sample without a trip point in most; 0.84/0.5 um pull-downs give VIN 1.3 to 1.7 mV and -2 mV cases with under 1.5 mV at the preamplifier |
| That trial design as a whole (drawn, 2878 um2) | every 2 mV case right at the five corners, worst 1.175 ns (ss_hot, tap 15), recovery met but at ss_hot, tap 1 (1.24 ns); offset sigma 4.15 / 4.03 mV at tt, 4.60 / 4.17 at ss_hot, 4.40 / 4.44 at ff_cold, 3.37 / 3.10 at ff_hot and 5.14 (29 samples, one without a trip point) / 5.98 at ss_cold, bottom / top. Its branch was lost; the fix below takes its clamp, VCLAMP line and P8 into the present cells |
| Output clamp on the VCLAMP line of the bias block, with P8 at 0.5/0.8 um (the drawn slice, `signoff sim signoff/saarl.toml decision`) | every 2 mV case right at the five corners, worst 1.188 ns (ss_hot, tap 1); but on the slice timing bench a 1.2 V input at a 1.0 V tap leaves 5.9 mV of the old sign when EQS ends at ss_cold, and the next 2 mV input keeps it |
| The same with P8 at 0.55/0.7 and 0.5/0.7 um (slice timing bench, ss_cold) | 1.96 and 2.67 mV of the old sign, the next 2 mV input keeps it |
| The same with P8 at 0.7/0.6 and 0.84/0.5 um (slice timing bench, ss_cold) | the old sign erased (0.58 and 0.59 mV left), recovery in 0.97 and 0.93 ns |
| The clamp with P8 at 0.84/0.5 um (decision bench, ss_hot, ss_cold and ff_hot) | 2 mV below tap 15 decided as above at ff_hot and ss_cold, VIN 1.5 and 5.6 mV off its source; 1.248 ns at ss_hot |
| The clamp with P8 at 0.7/0.6 um (decision bench, five corners; offset bench at ss_hot on the fix's first 30 draws) | every case right but ss_hot, tap 15, takes 1.204 ns, and ss_cold, tap 15, reaches the latch with -0.02 mV at the CLKS edge; bottom-tap offset at ss_hot 5.02 mV, against 5.45 mV with 0.6/0.6 um and 4.84 mV with 0.84/0.5 um |
| The clamp, P8 at 0.6/0.6 um, the dummies at 0.15 instead of 0.5 um (the extracted slice edited; sf, 1.62 V, -40 C, tap 15, and the five corners) | VIN 2.63 mV at sf, 1.62 V, -40 C, against 3.94 mV, and -2 mV decided right in 1.178 ns; 1.81 against 2.29 mV at ss_cold, tap 15; at the other corners within 0.1 mV of before. At 0.26 um, the shortest that keeps a gate pad on both sides of every finger, 2.86 mV and -2 mV still decided as above |
| The same with the dummies removed (a diagnosis only, the specification asks for them) | VIN 1.38 mV at sf, 1.62 V, -40 C: the dummies of 0.15 um still carry about half of the pin's error there |
| The same with P8 at 0.6/0.8 um | VIN 1.47 mV at sf, 1.62 V, -40 C and every case right in 0.95 ns, but P8 of that strength leaves the old sign after a full-scale input at ss_cold (the rows above) |
| The same with the stop devices P10 gated by NBIAS instead of EQLATE, so that the pull-down current is a copy of the tail's bias (2 and 6 um at 0.15 um) | VIN 0.1 to 0.6 mV at ss_cold, ff_cold and ff_hot and -0.9 to -1.2 mV at sf, 1.62 V, -40 C, but the recovery case keeps the old sign at ss_cold and at sf, 1.62 V, -40 C, and at 2 um a 2 mV case at the bottom tap at ss_cold too: the erasing of a full-scale input needs the full pull-down |

A first set of variants (no pull-downs, P8 at 0.42/1.5, 0.5/0.8 and 0.6/0.6 um, a fourth clamp finger) was run in copies of the run folders without the folder's `.spiceinit`, so ngspice read the decks in another compatibility mode than signoff does, and the same deck gave other figures (5.9 against -0.3 mV of old sign in one case). Those runs only pointed the way and are not quoted; every figure above and below is from runs with signoff's settings.

## The fix

- A clamp of three 4 um PMOS fingers (P13) joins PREP and PREN, gate on VCLAMP, body on VDD. It conducts from the high output to the low one and holds a full-scale input's high output 0.32 to 0.39 V above the balance at the four outer corners (slice timing bench), instead of letting it climb towards VDD through the amplifying window.
- The bias block makes VCLAMP: sixteen load units on one B1 unit (BALANCE) replicate the loads at the balance, and a 96 um PMOS diode on about 0.1 uA (a 0.42/5 um NMOS on IBIAS) sets VCLAMP below it, so each clamp carries about 12 nA at the balance. Two MIM units hold the line: on the slice timing bench it sits at 0.02, 0.80, 0.56 and 1.44 V at ss_cold, ss_hot, ff_cold and ff_hot, within 4 mV through the cycle. At ss, -40 C the diode cannot conduct below the replica's balance and VCLAMP rests near VSS, where the clamp still holds the high output 0.38 V above the balance.
- The pull-downs P8 go from 0.84/0.5 to 0.6/0.6 um, the weakest that still erases a full-scale input at a 1.0 V tap at ss_cold (attempts above).
- The neutralizing dummies P2 go from 0.5 to 0.15 um at the same width. Only their overlap neutralizes, and at the top tap with a low common mode they invert: at sf, 1.62 V, -40 C the pull-down leaves the outputs near 0.55 V under gates at 1.175 V, and a channel of 0.5 um carried the common-mode climb of every slice onto VIN. At 0.15 um the kit's generator puts the gate pads of the two fingers on alternate sides, so each dummy's gate leaves on both sides; the drawn slice now keeps each dummy beside its own input's trunk in both pair rows (before, they swapped sides in the second row, and an INN gate would have crossed the INP track).
- The drawn slice has the clamp as a row of its own beside the PMOS equalizer half, with VCLAMP on a met3 trunk at each side; DRC and LVS pass at 2877.3 um2 (2743.5 before the clamp; the shorter dummies leave the outline as it was). PREP and PREN carry 55.5 and 55.1 fF of wiring, 13.6 fF between them (53.2 and 12.0 before the clamp, 57.0 and 14.0 with the clamp and the long dummies), and VIN's pins 13.9 fF each (16.0 and 15.5).

## Figures

The decision bench on the drawn slice (`signoff sim signoff/saarl.toml decision`, hand run on 2026-12-27 of the present cells: clamp, 0.6/0.6 um pull-downs, 0.15 um dummies, 80 uA tails), worst of the held and alternating cases at 2 mV of each sign, tap 1 / tap 15:

| Corner | Decision (ns) | Recovery after full scale (ns) | VIN off its source at the edge (mV) | Preamplifier output at the CLKS edge, held case (mV) |
|---|---|---|---|---|
| tt | 0.727 / 0.730 | 0.786 / 0.734 | 1.27 / 1.32 | 5.77 / 5.28 |
| ss_cold | 0.902 / 0.907 | 0.958 / 0.978 | 1.52 / 1.27 | 4.09 / 4.31 |
| ss_hot | 1.144 / 1.147 | 1.228 / 1.149 | 0.75 / 0.75 | 2.96 / 2.76 |
| ff_cold | 0.529 / 0.540 | 0.573 / 0.540 | 1.81 / 1.89 | 3.83 / 2.82 |
| ff_hot | 0.833 / 0.877 | 0.997 / 0.879 | 1.09 / 1.15 | 0.72 / -0.01 |

With the dummies at 0.15 um and the 60 uA tails the same bench gave 1.179 ns at ss_hot and 0.25 mV at the CLKS edge at ff_hot, tap 15; with the dummies at 0.5 um, 1.191 ns and -0.06 mV, and 2.29 mV on the pin at ss_cold, tap 15. The pin still sits 0.8 to 1.9 mV above its source, because the pull-downs still drag every slice's common mode 0.14 to 0.23 V below its balance (slice timing bench, cm_held_error_mv) and it climbs back through the window. At ff_hot, tap 15, the -2 mV case reaches the latch with -0.01 mV at the CLKS edge and is decided right in 0.877 ns, so the sign there is won after the edge. At 300 MS/s ss_hot takes 1.188 ns (tap 15), and at ff_hot, tap 1, the recovery case keeps the old sign (as it did before these changes). The recovery case misses only at ss_hot (1.228 ns, tap 1).

At the crossings (`signoff sim design/crossings.toml decision`, hand run on 2026-12-27 of the present cells) every case decides within 1.11 ns. At sf, 1.62 V, -40 C, tap 15, where -2 mV was decided as above with the long dummies (VIN 3.94 mV), VIN sits 1.72 mV above its source at the edge and the preamplifier hands the latch 0.20 mV of the right sign at the CLKS edge; the case is decided right in 0.935 ns. With the 0.15 um dummies and the 60 uA tails it was decided right in 1.110 ns with -0.77 mV at the edge: the waveforms of the edited run folder of the attempts (dummies at 0.15 um by hand, 1.178 ns) showed the common-mode fall of all fifteen latches kicking the pin 3.4 mV below its source for about 0.2 ns after CLKS rose, which turned the top-tap preamplifier's output from 0.83 mV of the wrong sign to 1.15 mV of the right one. There the slices near the tap and the steered slices' high outputs all climb from the pulled-down common mode, and the pairs of the slices near the tap sit with their drains 0.6 V under their gates, so the channel couples as well as the overlap. The recovery case still keeps the old sign at fs, 1.62 V, -40 C, as before the clamp (design note Crossings and mismatch runs).

The slice's internal nets were read on the slice timing bench at ss_cold and ff_hot on the present cells (copies of its run folders with the nodes saved). The losing latch node is back within 50 mV of VDD 0.52 ns before EQS ends at ss_cold and 0.20 to 0.25 ns at ff_hot, and the latch tail rises to 1.0 and 1.42 V in reset. EQLATE dips only to 1.52 V at ss_cold and 1.91 V at ff_hot during the pulse, so the pull-downs still run for the whole pulse, as design review DR18 found on the drawn slice; their source nodes stay within 31 and 49 mV of VSS. The preamplifier's tail node sits at 0.34 and 0.47 V and moves less than 5 mV through the cycle in the held slice. The full-scale slice's outputs have merged when EQS ends (0.654 / 0.655 V at ss_cold, 1.432 / 1.432 V at ff_hot). VCLAMP sits at 0.023 to 0.027 V at ss_cold and 1.461 to 1.467 V at ff_hot through the cycle. Old sign left when EQS ends: at most 0.83 mV (ss_cold, slice timing bench).

## What it costs

The common mode at the decision sits nearer its balance than with the first cut's pull-downs, so M9 and M10 carry less and the latch's own offset counts more (above). Offset sigma on the offset bench (`signoff sim signoff/saarl.toml offset`, 30 samples, hand runs on 2026-12-27), bottom / top tap:

| Corner | Clamp, P8 0.6/0.6, dummies 0.15 um, 60 uA tails (mV) | The same with dummies at 0.5 um (mV) | First cut's equalizer, same clock driver (mV) |
|---|---|---|---|
| tt | 5.35 / 4.81 | 4.62 / 3.97 | 4.81 / 4.60 |
| ss_cold | 7.23 (29 samples, one without a trip point) / 6.50 | 7.09 / 5.48 | 6.16 / 6.33 |
| ss_hot | 6.14 / 5.26 | 5.45 / 4.70 | 4.65 / 4.57 |
| ff_cold | 5.89 / 5.20 | 4.94 / 4.17 | 5.18 / 4.96 |
| ff_hot | 4.32 / 3.88 | 3.83 / 3.34 | 3.95 / 3.66 |

The three columns are three sets of draws. The kit draws each device's mismatch in the order of the netlist, and each change of the drawn slice reorders its extracted devices, so the project's fixed seeds give other samples. On the same draws the dummies' length does not move the offset: the first column's netlist with only the dummies put back to 0.5 um gives 5.35 / 4.81 mV at tt (the same) and 6.18 / 5.34 mV at ss_hot (run folders edited). Over 100 samples at ss_hot (`--corner ss_hot --samples 100`) the three designs gave 5.58 / 4.72, 5.34 / 4.68 and 5.02 / 4.44 mV. On the first 30 draws of the clamp's netlist at ss_hot the bottom tap gave 5.64 mV with the clamp held off (VCLAMP at VDD) and 4.84 mV with P8 at 0.84/0.5 um, so the loss against the first cut came from the weaker pull-downs, not from the clamp; and P8 at 0.84/0.5 um loses the decision row (attempts).

That loss is now repaid elsewhere: tails of 80 uA against the same loads raise the pair's gm, and with the mirror unit at 8/1 um the offset rows are met at every corner, 2.52 to 4.13 mV at the bottom tap and 3.16 to 4.68 mV at the top tap (design-failure note on the preamplifier's tail current, which also gives the offset's make-up by device group). The bias block draws 10.1 uA more for the clamp line's replica, about 18 uW at tt.

## Next step

The decision row and the offset rows still share one knob, the preamplifier's common mode when CLKS rises; the larger tail bought the offset margin, not the pin's error. For the pin the lever left is the pull-down charge: a copy of the tail's bias as its limit took the error under 1 mV but lost the erasing of a full-scale input at ss_cold (attempts), so a pull-down that stops on the outputs' difference (design review DR26) remains the way, and with it the thin signs at ff_hot and at sf, 1.62 V, -40 C, top tap. The recovery case at ss_hot (1.228 ns) needs about 30 ps more from the equalizer or the latch there.
