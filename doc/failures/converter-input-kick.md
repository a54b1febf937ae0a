# Converter: 2 mV decided wrong with all fifteen slices on the shared input

This limit is not reached. The decision row reads the whole converter, and there the first cut's equalizer decides a 2 mV input wrongly at two corners and takes over 1.2 ns at a third. A trial design that mends it was built and run, and was set aside on a comparison of offsets against the first cut's figures from the kit's plain cell netlists, which do not hold for the cells as laid out (below). The trial is not in the cells.

## What failed

With the whole converter as the top level wires it (fifteen extracted slices on the one VIN pin fed through 50 ohm, the ladder's decoupled taps as their references), a 2 mV input below the tap is decided as above at ff_hot at both end taps and at ss_cold at tap 15, so the decision row has no value there, and ss_hot takes 1.208 ns (tap 1) and 1.253 ns (tap 15); ss, 1.98 V, -40 C decides in 0.68 and 0.72 ns. The VIN pin sits 1.5 to 2.5 mV above its source at the CLK edge, 5.1 mV at ss_cold at tap 15 (`signoff sim signoff/saarl.toml decision`, and `signoff sim design/crossings.toml decision --corner ss_1v98_cold`, with the clock driver of our own devices and the 6 um reset switches of the design-failure note on the clock driver's kit cells). With the clock driver's kit cells taken from the kit's plain netlists the row failed only at ff_hot and at ss_cold at tap 15; with those cells as laid out also at ss_hot (1.207 and 1.274 ns) and at ss, 1.98 V, -40 C. The earlier decision bench gave every slice its own 50 ohm input and every tap its own 50 ohm feed, so the disturbance landed on both inputs alike and cancelled.

## Cause

Every slice's preamplifier outputs were read at the CLK edge in a copy of the ff_hot run folder, rerun with all outputs saved. In the held case at tap 1 the fourteen other slices are steered. Their high outputs were climbing at 0.19 V/ns and their low outputs falling at 0.04 V/ns when CLK rose. The pair device of the VIN side couples VIN to one output and its neutralizing dummies to the other, so a move of both outputs in the same direction reaches VIN twice and is not neutralized. Fourteen slices with about 12 fF of overlap each and a common-mode climb of 0.075 V/ns give about 25 uA, 1.3 mV across the 50 ohm source, as seen.

The climb comes from the equalizer. Every pulse shorts each steered slice's outputs, and the pull-downs of every slice, steered or held, then drag the shorted common mode 0.2 to 0.3 V below its balance. After the pulse the high output of each steered slice rises from there towards VDD, pushed only by its bleeder and cross-coupled device, and it is still rising through the amplifying window. At ss_cold EQS also ends only 0.23 to 0.53 ns before CLKS, so the preamplifier hands the latch 1.4 to 1.7 mV for 2 mV and the disturbance decides the sign.

## Why the common mode cannot simply stay at its balance

The same undershoot is what holds the offset rows. M9 and M10 share the loads' source-gate voltage, so their current at the decision falls steeply as the preamplifier's common mode rises towards its balance. The latch alone (`benches/latch.sp` with its common mode moved, 30 samples at tt, a scratch configuration outside the repository) has an input-referred offset sigma of 17.4 mV at the balance, 6.4 mV 0.1 V below it and 3.65 mV 0.2 V below it. With the common mode at the balance when CLKS rises, a preamplifier gain of 6 to 7 at the decision leaves 2.5 to 3 mV of latch offset at the input.

A second weakness shows at the bottom tap at ss_cold. The loads carry only the tail's 60 uA less the bleeders' 50 uA, and there the tail has about 0.2 V across it. In one of the 30 samples the loads carry almost nothing at the operating point, both outputs sit near 1.1 V against a balance of 0.71 V, M9 and M10 are off, and the first decision after the operating point follows the latch's own mismatch for any input within 32 mV. Held for a second cycle the same slice decides right (common mode 0.68 V at the edge), because each pulse takes charge off its outputs. The first cut's pull-downs take enough in one pulse.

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
| The trial design below with its pull-downs replaced by the ideal pull-down to the balance | offset sigma at tt 5.98 (bottom) and 3.33 mV (top) |
| The trial design with a constant pull-down current through the whole pulse instead (50 or 100 uA a side, ideal) | offset sigma at tt 4.71 / 3.22 and 4.09 / 3.79 mV, but VIN 1.0 to 1.75 mV, 1.25 ns at ss_hot, and at 100 uA the top-tap pair at ss_cold leaves its operating region |
| The trial design below, with P8 at 0.42/0.7, 0.6/0.6, 0.84/0.5 and 1.2/0.5 um, with the clamp at 24 um, and with the pulse 0.1 ns longer or shorter at ss_cold | bottom-tap offset sigma at ss_cold 5.1 to 7.7 mV, one sample without a trip point in most; 0.84/0.5 um pull-downs give VIN 1.3 to 1.7 mV and -2 mV cases with under 1.5 mV at the preamplifier |

## The trial design

- The clock driver makes EQS through a gating NAND, a NAND3 and an inverter of its own devices, so it starts 0.31 ns after the falling CLK pin edge at ss_cold (0.72 ns with the kit cells) and is 0.84 ns wide there, 0.41 ns at ff_cold. A long-PMOS delay stage sets the width, as the PMOS reset switches set the latch reset.
- M15 and M16 are two 3.5 um devices a side.
- The pull-downs P8 are 0.6/0.6 um.
- A clamp of three 4 um PMOS fingers between PREP and PREN, gate on a new line VCLAMP, limits a steered slice's high output to about 0.2 V (cold) to 0.3 V (hot) above the balance. VCLAMP comes from the bias block: one B1 unit in sixteen load units gives the balance, and a 96 um PMOS diode on 0.1 uA below it leaves about 12 nA through each clamp at the balance (at most 0.6 dB of gain, ff_hot). Two MIM units hold the line within 11 mV.

The drawn slice passed DRC and LVS at 2878 um2. On the decision bench every 2 mV case is decided right at the five corners at both end taps, the worst in 1.175 ns (ss_hot, tap 15, alternating), VIN stays within 0.34 to 1.48 mV of its source, and the recovery case is met everywhere except ss_hot, tap 1 (1.24 ns). The offset sigmas (30 samples, offset bench) are 4.15 / 4.03 mV at tt, 4.60 / 4.17 at ss_hot, 4.40 / 4.44 at ff_cold and 3.37 / 3.10 at ff_hot, bottom / top, but 5.14 mV over 29 samples at the bottom tap at ss_cold, one sample giving no trip point (the starved slice above), and 5.98 mV at the top tap. The trial's clock driver was of its own devices. The first cut's figures that it was set aside against, 4.76 and 6.83 mV at ss_cold, came from the clock driver's kit cells in the kit's plain netlists; with those cells as laid out the first cut gives 6.07 mV at the bottom tap and 10.04 mV at the top tap at ss_cold, and 3.12 to 4.13 and 4.74 to 5.84 mV at the other corners (offset bench, 30 samples, design-failure note on the clock driver's kit cells). The two designs hold different numbers of transistors, so their 30 fixed-seed draws differ. The trial has not been run on the benches with the kit cells as laid out, and it is not in the cells.

## Next step

The decision row and the offset rows both depend on the preamplifier's common mode when CLKS rises. Breaking that tie needs one of: M9 and M10 biased apart from the loads' Vsg, a latch with less own offset at the balance, more gain at the decision (less output capacitance), or tail and bleeders with more margin at the bottom tap at ss_cold so that no sample starves its loads.
