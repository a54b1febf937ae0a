# Saarl datasheet

Saarl converts a single-ended input of 0.8 to 1.2 V into a registered 4-bit binary code at 250 MS/s in SKY130. Fifteen preamplifier-latch comparator slices compare the input with the taps of a res_high_po ladder. An SR latch holds each decision through the reset phase, and a bubble-correcting encoder of sky130_fd_sc_hd cells feeds a 4-bit register. One LSB is 25 mV and the latency is one clock cycle.

The comparator follows Zheng and Fan (A novel method of optimizing latch comparators): a preamplifier with a cross-coupled load and half-width kickback-neutralizing devices, followed by a latch whose delay model sets beta and the overdrive. One slice is drawn in Magic, and every bench that holds a slice simulates its extracted netlist.

## Runs

Every figure below is from the CI run of commit 1b53c94 on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME, exit 0), which ran `signoff run` on `signoff/saarl.toml` (SIGNOFF OPEN, every failed row on the pending list) and on `signoff/saarl_slice.toml` (SIGNOFF PASS), unless a figure names a hand run. Its cells carry the clock driver of our own devices with their junction areas, 6 um latch reset switches, the output clamp on a VCLAMP line from the bias block with 0.6/0.6 um pull-downs, neutralizing dummies of 0.15 um, and tails of 80 uA from eight 8/1 um mirror units (design-failure notes on the clock driver's kit cells, on the converter input kick and on the preamplifier's tail current). Hand runs of the same cells before that commit (`signoff sim signoff/saarl.toml BENCH`, 2026-12-27) gave the same decision, recovery, offset, preamplifier and converter figures, and the slice timing bench, which no row reads, was run by hand.

The source column says what was simulated.
- An extracted slice is simulated from its layout (capacitance-only extraction by Magic), with every other block from its schematic.
- A schematic figure comes from the cells with wire loads (in the preamp bench, the extracted 56.4 fF on each preamplifier output, 13.6 fF of it between the two).
- Model, RTL, cell netlist and routed flow figures come from the parts so named.

Note that signoff 1.6c prints every row of the converter configuration as "on the schematic", although it simulates the slice from its layout there.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | ground | 0 V | |
| VIN | input | 0.8 to 1.2 V | signal, from a 50 ohm source |
| VREFP, VREFN | input | 1.2 V, 0.8 V at the pins | ladder ends (the 200 ohm string draws 2 mA) |
| IBIAS | input | 20 uA into the pin | bias current |
| CLK | input | 250 MHz (300 MHz stretch), 100 ps edges | conversion clock, high is the evaluate phase |
| PD | input | logic | high powers the converter down |
| RST_N | input | logic | low clears the output register asynchronously |
| D[3:0] | output | logic | registered binary code, D[3] the MSB |

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ff_hot | ff | 1.98 V | 125 C | low |

The reference must hold VREFP and VREFN at the pins at 2 mA, for example by sensing them. The benches model it as a source that forces each end through 10 ohm and senses the pin with an integrating loop of about 160 kHz, so the taps see 10 ohm at the clock's frequencies and none of the string's current drop at DC. A source of 10 ohm without sensing would pull the ends 18 mV inward and compress the full scale by 9%. The benches feed VIN and CLK through 50 ohm with 100 ps edges. VDD and the 20 uA bias current are ideal sources. Mismatch runs use 30 fixed-seed samples.

## Results

Where a row runs at two input levels, a cell gives both (vcm 0.825 / 1.175 V, or vin 0.8125 / 1.0125 / 1.1875 V for kickback). Times are from the CLK pin at mid-supply.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Codes in a 128-cycle ramp | at least 16 | 16 | 16 | 16 | 16 | 16 | extracted slice | met |
| Code reversals in the ramp | 0 | 0 | 0 | 0 | 0 | 0 | extracted slice | met |
| Supply power, 250 MS/s, ladder excluded (mW) | at most 6, tt | 8.83 | | | | | extracted slice | **not met** |
| Decision time at 2 mV, held and alternating, converter's shared input (ns) | at most 1.2 | 0.727 / 0.730 | 0.902 / 0.907 | 1.144 / 1.147 | 0.529 / 0.540 | 0.833 / 0.877 | extracted slice | met |
| Offset sigma, bottom tap (mV) | at most 5 | 3.11 | 4.13 | 3.33 | 3.46 | 2.52 | extracted slice | met |
| Offset sigma, top tap (mV) | at most 5 | 3.73 | 4.68 | 4.03 | 3.94 | 3.16 | extracted slice | met |
| Preamplifier DC gain (dB) | at least 20 | 28.1 / 26.4 | 27.5 / 24.8 | 27.4 / 26.1 | 28.4 / 26.2 | 26.2 / 25.5 | schematic | met |
| Preamplifier hysteresis (mV) | at most 1 | 0.147 / 0.117 | 0.127 / 0.090 | 0.172 / 0.143 | 0.127 / 0.095 | 0.141 / 0.125 | schematic | met |
| Loop gain of the cross-coupled load | below 1 | 0.35 / 0.38 | 0.38 / 0.36 | 0.36 / 0.37 | 0.34 / 0.37 | 0.30 / 0.34 | schematic | met |
| Kickback at a ladder tap (mV) | at most 10 | 3.36 / 1.10 / 1.24 | 2.81 / 0.94 / 1.10 | 2.69 / 0.64 / 0.72 | 4.21 / 1.69 / 1.83 | 3.77 / 1.30 / 1.33 | extracted slice | met |
| Latch overdrive (V) | above 0, ss_cold | | 0.132 | | | | schematic | met |
| Model SNDR, 10.01 MHz full-scale sine (dB), samples 1 / 2 | at least 22 | 25.03 / 25.06 | 24.82 / 24.87 | 25.00 / 25.12 | 25.01 / 24.88 | 25.12 / 25.24 | model | met |
| Model against transistors, transition levels (LSB) | at most 0.25, tt | 0 | | | | | model and extracted slice | met |

- The decision time is the worse of two histories: a 2 mV input held from the previous cycle and one that had the other sign there. The alternating one is the slower at every corner but ss_cold at the top tap, where the held +2 mV case takes 0.907 ns. At ff_hot, top tap, the preamplifier hands the latch -0.01 mV at the CLKS edge for -2 mV and the case is decided right in 0.877 ns, so the sign margin there is thin (design-failure note on the converter input kick).
- The offset sigmas are those of one set of 30 fixed-seed draws. One seed gives the same pattern at every corner, so the five corners move together, and a change of the slice's or the clock driver's transistors gives other draws. The 80 uA tails on 8/1 um mirror units bring every corner under 5 mV with every sample tripping; with 60 uA tails the same design read 5.35 / 4.81 mV at tt and missed at four corners (design-failure note on the preamplifier's tail current).
- The model's SNDR is 25.59 dB with ideal taps and no offsets, so the slices' offsets take 0.3 to 0.8 dB (README, Model).

The project's own rows and targets:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Decision on 2 mV one cycle after full scale of the other sign, converter's shared input (ns) | at most 1.2 | 0.786 / 0.734 | 0.958 / 0.978 | 1.228 / 1.149 | 0.573 / 0.540 | 0.997 / 0.879 | extracted slice | **not met** at ss_hot, bottom tap |
| Tap error after a full-scale step, vin 0.8125 V (mV) | at most 2 | 1.37 | 1.62 | 1.47 | 1.21 | 1.19 | extracted slice | met |
| Wake-up after power-down (cycles) | at most 4 | 3 | 3 | 3 | 3 | 3 | extracted slice | met |
| PBIAS four cycles after PD falls, against before (mV) | within 5, a target | 11.99 | 7.65 | 17.70 | 8.13 | 19.32 | extracted slice | **not met** at every corner |
| Metastable level above mid-supply (V) | at least 0.1, a target | 0.134 | 0.136 | 0.216 | 0.066 | 0.204 | extracted slice | **not met** at ff_cold (slice timing bench, hand run) |
| Supply power target at tt (mW) | at most 5.0, a target | 8.83 | | | | | extracted slice | **not met** |

The encoder rows have no corners:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Failed checks of the self-checking bench | 0 | 0 of 3076 | RTL | met |
| Unknown outputs after reset | 0 | 0 on the RTL, 0 on the netlist | RTL, cell netlist | met |
| Routing violations | 0 | 0 | routed flow | met |
| Setup slack, 5% derate | at least 0 ns | 1.573 ns (slow) | routed flow | met |
| Hold slack, 5% derate | at least 0 ns | 0.919 ns (fast) | routed flow | met |

The stretch rows gate nothing. They run at 300 MS/s at tt, ss_cold and ss_hot unless noted.

| Stretch row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Supply power against the 3 mW budget | at most 3 mW | 8.83 mW | tt, 250 MS/s | not met |
| Decision time | at most 0.8 ns | 1.147 ns | ss_hot, top tap, 250 MS/s | not met |
| Codes and reversals | 16 and 0 | 16 and 0 | all three | met |
| Supply power | at most 6 mW | 10.36 mW | tt | not met |
| Decision time, all five corners | at most 1.2 ns | 1.188 ns | ss_hot, top tap | met |
| Offset sigma, bottom tap | at most 5 mV | 4.60 mV | ss_cold | met |
| Offset sigma, top tap | at most 5 mV | 5.46 mV | ss_cold | not met |
| Kickback, all five corners | at most 10 mV | 4.22 mV | ff_cold | met |
| Tap error after a full-scale step, all five corners | at most 2 mV | 1.85 mV | ss_cold | met |
| Wake-up | at most 4 cycles | 3 | every corner | met |
| Model SNDR | at least 22 dB | 24.62 dB | ss_cold, sample 1 | met |
| Model against transistors | at most 0.25 LSB | 0 LSB | tt | met |

## Timing

A conversion starts at the rising CLK edge. The latches regenerate while CLK is high, the SR latches hold the decisions while it is low, and the output register takes the encoded code at the next rising edge, so D[3:0] carries the sample of edge n after edge n + 1.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| CLK pin to CLKS (ns) | 0.125 | 0.166 | 0.169 | 0.094 | 0.104 |
| CLKR ahead of CLKS (ns) | 0.041 | 0.058 | 0.056 | 0.031 | 0.034 |
| Equalizing pulse EQS, start after the falling CLK pin edge (ns) | 0.34 | 0.50 | 0.45 | 0.26 | 0.28 |
| Equalizing pulse EQS, width (ns) | 0.61 | 0.93 | 0.88 | 0.46 | 0.48 |
| End of EQS to the rising CLKS edge (ns) | 1.17 | 0.74 | 0.85 | 1.38 | 1.35 |
| Losing latch node back within 50 mV of VDD, before EQS ends (ns) | 0.30 | 0.52 | 0.47 | 0.20 | 0.20 |
| Decision at 2 mV, decision bench (ns) | 0.730 | 0.907 | 1.147 | 0.540 | 0.877 |
| Decision at 2 mV, drawn slice alone from its own CLK pin (ns) | 0.555 | 0.676 | 0.917 | 0.384 | 0.649 |
| Wake-up after PD falls (cycles) | 3 | 3 | 3 | 3 | 3 |
| Current in power-down (uA) | 14.5 | 13.9 | 15.9 | 14.2 | 49.3 |

The clock and EQS figures are from the slice timing bench, and the decision bench row from the converter-level decision bench, both hand runs on the cells as they are now (`signoff sim signoff/saarl.toml slice_timing` and `decision`, 2026-12-27); the wake-up and power-down rows are from the CI run. The power-down current holds the clamp line's replica (10.1 uA), which stays on with the mirror. The decision bench row is the worse of the two end taps and the two histories, on the converter's shared 50 ohm input. The drawn slice alone (`signoff run signoff/saarl_slice.toml`, hand run) is clocked at its own CLK pin, without the clock driver and the other slices, and holds its input, so it decides 0.12 to 0.33 ns sooner; the 6 um reset switches add drain capacitance to the latch nodes and cost it 0.01 to 0.09 ns against the 3 um ones (0.557 to 0.754 ns). The encoder's register path has 1.573 ns of setup slack at the slow corner and 0.919 ns of hold slack at the fast corner with a 4.0 ns clock.

## Power

The converter draws 8.83 mW at tt and 250 MS/s, and 10.36 mW at 300 MS/s (converter bench). The ladder current comes from the bench and is not counted. The power bench puts each block of `cells/saarl_adc.spice` on a supply of its own for a 32-cycle ramp at tt and 250 MS/s:

| Block | Power (mW) |
|---|---|
| Fifteen slices | 7.34 (0.489 a slice) |
| Clock driver | 1.46 |
| Bias, with the clamp line's replica | 0.037 |
| Encoder and register | 0.029 |
| SR latches | 0.008 |
| Whole converter | 8.87 |

The 80 uA tails take 0.28 mW more than the 60 uA tails of commit de6e979 (slices 7.06 mW, 8.59 mW in all). Before the output clamp, with the first cut's pull-downs, the slices took 7.39 mW and the clock driver 1.47 mW (8.92 mW): the weaker pull-downs and the clamped swing of the steered slices take 0.33 mW off the slices, and the clamp line's replica adds 0.018 mW to the bias. With the clock driver's kit cells as laid out and 3 um reset switches the slices took 7.81 mW and the clock driver 1.35 mW (9.22 mW), and with the kit's plain netlists of those cells (CI run) 7.08 and 1.32 mW (8.45 mW): the longer EQS keeps each slice's pull-downs on longer, and the present driver's own devices and the wider reset switches draw more in the clock driver.

One bleeder reference in the bias block now serves all fifteen slices (0.25 mW less than a reference in every slice), and the load and latch sizes of this step added 0.56 mW over the fifteen slices. Within one schematic slice of an earlier cut (0.298 mW at tt, 100 mV overdrive, cells of commit 9c1eea0) the preamplifier took 0.173 mW (0.126 mW of it static), the latch reset switches 0.054 mW, the keepers 0.040 mW and M9, M10 0.022 mW (design-failure note on the supply power). The drawn wiring of the slices and of their CLK and EQ pins is the largest share of the rest, so the 6 mW limit is missed on the extracted slice.

## Offset contributions

The offset of a slice is shared among its device groups as below, for the cells of commit 9c1eea0, before this step's loads, M9, M10 and M13, M14 (not rerun since). Each share is the trip-point shift per mV of threshold shift on one side of the group, times the kit's threshold sigma for the group's area, times the square root of 2. The runs shift one group at a time with the kit's mismatch off, on the extracted slice of commit 9c1eea0 at tt (design-failure note on the drawn slice's margins), beside the schematic figures of commit ec7e02f at ff_cold (design-failure note on the slice offset).

| Group | Extracted slice, tt | Schematic, ff_cold |
|---|---|---|
| Diode loads (P3) | 2.7 mV | 1.66 mV |
| Cross-coupled loads (P4) | 2.1 mV | 1.25 mV |
| M13, M14 (L3) | 2.0 mV | 1.01 mV |
| Input pair (P1) | 1.7 mV | 1.72 mV |
| M9, M10 (L1) | 1.3 mV | 0.67 mV |
| Bleeders (P5) | 0.8 mV | 0.77 mV |
| Keepers (L4) | 0.8 mV | 0.43 mV |
| Sum in quadrature | 4.7 mV | 3.1 mV |

On the extracted slice the loads and the latch count nearly twice as much, because the wired preamplifier outputs reach their balance later and the preamplifier has less gain at the decision. Thirty samples leave a large sampling error, and one seed gives the same pattern at every corner, so the five corners of one run move together.

## Latch against the paper

Zheng and Fan size the latch with their delay model (Sections 2.1 to 2.3). We recompute beta, the ratio of the PMOS to the NMOS transconductance parameter, and the overdrive vov13 = (VDD - Vthn - abs(Vthp))/(1 + sqrt(beta)) from SKY130 thresholds at ss_cold and 1.62 V. The sizing bench of the CI run takes each threshold at a drain voltage of VDD/2 (0.81 V) and beta at 0.3 V of overdrive. The figures agree with the device table of the design folder.

| Quantity | Paper (0.18 um, 1.8 V) | Saarl (ss_cold, 1.62 V) |
|---|---|---|
| Vthn of M13 | not given | 0.600 V (nfet_01v8_lvt, 10/0.5 um) |
| abs(Vthp) of M11 | not given | 0.860 V (pfet_01v8, 1/0.15 um) |
| beta | 0.25 | 0.046 |
| vov13 | 0.25 V | 0.132 V |
| I11/I13 at the metastable level | 0.25 | 0.00039 |

The overdrive is positive at every corner (0.132 V at ss_cold in the CI run, 0.141 V at sf, 1.62 V, -40 C in the crossings run). The paper's current ratio cannot hold at ss_cold. With the metastable level 0.1 V above mid-supply, M11 has less than its threshold, so the keepers and M9 carry the current there and the regeneration comes from M13 and M14.

## Changes from the published comparator

| Part | Paper | Saarl | Why |
|---|---|---|---|
| Preamplifier | telescopic pair with a cascode and a cross-coupled load (Section 2.4) | plain nfet_01v8_lvt pair at 40 uA a side, diode loads with a cross-coupled pair at k = 0.6, and long PMOS bleeders that carry most of the current | the pair keeps only 0.15 V of margin at the top tap at ss_cold and 1.62 V (sizing bench) and 0.11 V at sf, 1.62 V, -40 C, too little for a cascode, and the bleeders lower the load gm so that the gain stays above 20 dB with gds |
| Kickback devices | half the pair width (Section 2.5) | half the pair width on nfet_01v8 beside the nfet_01v8_lvt pair, and five 1 pF MIM units on every ladder tap | the standard-threshold device has no channel at the top tap, and the taps must absorb the common-mode kick of fifteen slices on one edge |
| Output equalizer | none | a pulse (EQS) at the start of CLK low shorts the preamplifier outputs, with short pull-downs | the cross-coupled load keeps a full-scale decision into the next cycle without it |
| Output clamp | none | a PMOS from the high preamplifier output to the low one, gate on VCLAMP, one subthreshold Vsg below a replica of the loads' balance | fifteen slices share VIN through 50 ohm, and a steered slice's high output climbing towards VDD reached VIN through the pair's overlap and moved the input at the decision |
| Latch current ratio | beta 0.25, vov13 0.25 V | beta 0.045, vov13 0.143 V | the thresholds at ss_cold and 1.62 V leave little overdrive, and M13 and M14 are wide for offset |
| Metastable level | not treated | gated PMOS keepers hold the latch nodes above mid-supply | otherwise both outputs cross mid-supply during the common-mode fall at the slow corners |
| Folded input M9, M10 | carries (1 - beta) of the latch current | sixteen units of 4.2/0.15 um a side | the short devices take a larger share of the latch current, which lowers the latch's share of the offset; they widened with the 0.16 um loads, whose lower Vsg they share |
| Latch output | drives the next stage | two inverters a side before the SR latch | they isolate the latch nodes from the SR latch's load |
| Clock and input | 500 MHz, 1 mV | 250 MHz, 2 mV, from the CLK pin through the clock driver | the specification's conditions |

For comparison, the paper reports 26.59 dB of preamplifier gain, 300 ps of post-layout delay and 7 mV of offset from 100 Monte Carlo runs (Section 3). Our figures for the same quantities are in the results above.

## Input noise

The input-referred noise of a slice is an estimate from an ngspice .noise analysis of the preamplifier at each corner. It is not a measurement of the clocked comparator, because ngspice has no periodic noise analysis and its devices are silent in transient. The error model adds it to every sample.

The model bench runs .noise on two extracted slices held in reset, at the bottom and the top tap, and refers the differential output noise from fclk/1024 to 100 GHz to the input through the low-frequency gain. The larger of the two, sample 1 of the CI run:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Input-referred noise, estimate (uV rms) | 71 | 61 | 80 | 66 | 88 |

It leaves out the latch's own noise and is under 0.004 LSB, so the offsets set the SNDR.

## Plots

The plots are drawn from the run folder of the CI run of commit 1b53c94 by `python3 -m saarl.plot_datasheet RUN_FOLDER doc/img --plots transfer offset decision overdrive spectrum --model-run tt_sample_1`. The last two come from the CSV files that the model bench writes into its run folder, here tt, sample 1.

![Code against sampled input, tt, 250 MS/s](img/datasheet_transfer_tt.png)

The code is plotted against VIN at the rising edge that converted it, and the dashed line is an ideal quantizer with transitions at 0.825 to 1.175 V. In the CI run the first transition lies between 0.8241 and 0.8273 V and the last between 1.1752 and 1.1785 V. The ramp rises 3.3 mV a conversion, so each transition is placed within that step.

![Offset histograms at both taps, 30 samples a corner](img/datasheet_offset.png)

![Decision and recovery times at the corners](img/datasheet_decision.png)

![Decision time against input overdrive, model fit of the slowest slice, tt](img/datasheet_overdrive.png)

The curve is the model's fit t0 + tau ln(1 mV / overdrive) of the slowest slice, from CLKS rising to the losing output at mid-supply, taken from the decisions of its trip-point search.

![Output spectrum of the model, 41 cycles in 1024 samples, tt](img/datasheet_spectrum.png)

The spurs at odd multiples of the input frequency are quantization error. In a coherent record of 41 cycles the error repeats with the sine, so it falls into harmonics instead of a flat floor.

![Drawn slice](img/saarl_slice_layout.png)

The slice layout is drawn from its GDS by `layout/plot_layout.py` (`make layout-png`). It is 3002.1 um2, and `signoff run signoff/saarl_slice.toml` (hand run, 2026-12-27, and the CI run of commit 1b53c94) reports zero DRC errors and an LVS match.

## Rows not met

- Supply power, 8.83 mW against 6 mW at tt. The slices take 7.34 mW and the clock driver 1.46 mW (power bench, 8.87 mW in all), and the drawn wiring costs most of the excess (design-failure note on the supply power).
- Recovery after full scale on the converter's shared input: ss_hot takes 1.228 ns at the bottom tap, against 1.2 ns.
- Metastable level, 0.066 V above mid-supply at ff_cold (hand run), against the latch's 0.1 V design rule (design-failure note on Vm at ff_cold).
- PBIAS four cycles after PD falls sits 7.7 to 19.3 mV off its value before, against the 5 mV target; the wake-up row holds at 3 cycles. The cancelling units B6 were scaled with the bleeders' gate area (77 units for 55) and not tuned again.
- The crossings outside CI (design note Crossings and mismatch runs): on the decision bench with the present cells (hand run on 2026-12-27) every crossing decides right within 1.11 ns, at sf, 1.62 V, -40 C, top tap, with only 0.20 mV at the preamplifier at the CLKS edge, and the recovery case keeps the old sign at fs, 1.62 V, -40 C. The other crossing benches were last run on commit d462216, before the clock driver of our own devices, the 6 um reset switches and the output clamp.
