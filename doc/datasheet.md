# Saarl datasheet

Saarl converts a single-ended input of 0.8 to 1.2 V into a registered 4-bit code at 250 MS/s. Fifteen preamplifier-latch comparator slices compare the input with the taps of a res_high_po ladder, an SR latch holds each decision through the reset phase, and a bubble-correcting encoder feeds a 4-bit register. One LSB is 25 mV and the latency is one clock cycle.

All figures here are from the schematic with estimated wire loads, from the sign-off run inside the CI run of commit 4175d51 (2026-12-25), before the slice was drawn; the thresholds of the latch table come from its sizing bench, `design/size.py`, at that commit. The slice is now drawn, and the converter benches simulate its extracted netlist. Those figures, which differ from the ones here (the supply power, the top-tap offset at ss_cold and the recovery case are missed on the extracted slice), are in the README's results table with the run that made each, and the latch has since been widened (M13 and M14 at 12 um, tail at 6 um, design/device_table.md). The datasheet is brought up to the extracted slice with the error model. The error model is not built yet.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | analog and logic supply |
| VSS | ground | 0 V | |
| VIN | input | 0.8 to 1.2 V | signal, from a 50 ohm source |
| VREFP, VREFN | input | 1.2 V, 0.8 V | ladder ends, from the bench; the 200 ohm string draws 2 mA |
| IBIAS | input | 20 uA into the pin | bias current |
| CLK | input | 250 MHz, 100 ps edges | conversion clock, high is the evaluate phase |
| PD | input | logic | high powers the converter down |
| RST_N | input | logic | low clears the output register asynchronously |
| D[3:0] | output | logic | registered binary code, D[3] the MSB |

## Transfer curve

![Code against sampled input, 128-cycle ramp at tt](img/converter_ramp_tt.png)

The curve is from the converter bench at tt, 250 MS/s, on the schematic, in the CI run named in the README; `make sim` draws the same plot from a fresh run. The code is plotted against VIN at the rising edge that converted it. The dashed line is an ideal quantizer with transitions at 0.825 to 1.175 V.

## Latch sizing against the paper

The latch follows the delay model of Zheng and Fan (A novel method of optimizing latch comparators, Sections 2.1 to 2.3). We recompute beta, the ratio of the PMOS to the NMOS transconductance parameter, and the overdrive vov13 = (VDD - Vthn - |Vthp|)/(1 + sqrt(beta)) from SKY130 thresholds at ss_cold and 1.62 V. The thresholds are taken by `design/size.py` from ngspice operating points at a drain voltage of VDD/2 (0.81 V).

| Quantity | Paper (0.18 um, 1.8 V) | Saarl (ss_cold, 1.62 V) | Why it changed |
|---|---|---|---|
| Vthn | not stated | 0.589 V (nfet_01v8_lvt, 0.6 um) | nfet_01v8 (about 0.73 V) left no overdrive at 1.62 V |
| abs(Vthp) | not stated | 0.860 V (pfet_01v8, 0.15 um) | minimum length gives the lowest abs(Vthp) |
| beta | 0.25 | 0.071 | M13 and M14 are wide for offset, M11 and M12 stay at 1 um |
| vov13 | 0.25 V | 0.135 V | the supply is 0.18 V lower and both thresholds are higher |

The overdrive stays positive at every corner (0.135 V at ss_cold and 0.518 V at tt). At the metastable level, which we hold at least 0.1 V above mid-supply, M11 and M12 carry almost nothing, so the regeneration comes from M13 and M14 alone. Small-beta latches are the fast end of the paper's Fig. 5, and our decision time is 0.60 to 0.61 ns at ss_cold.

## Departures from the plan

- Each preamplifier output carries a long PMOS bleeder that supplies three quarters of its current. The diode and cross-coupled loads then run at low gm, and k = 0.6 gives more than 21 dB at every corner, where plain loads gave 14 to 21 dB.
- The preamplifier outputs are equalized by a pulse (EQS) at the start of CLK low, so that a full-scale input never leaves the cross-coupled load steered into the next sample. The clock driver makes it with a kit nand3 and a last inverter of our own on pfet_01v8, because the kit cells' hvt PMOS left the pulse slow and below the rail at ss_cold. Its width at mid-supply is 0.34 ns (ff_cold) to 0.77 ns (ss_cold).
- The latch has gated PMOS keepers that hold Vm above mid-supply and switch off on the losing side, and two inverters a side that isolate its nodes from the SR latch.
- Each ladder segment is eight parallel res_high_po units (a 200 ohm string), and each tap carries four 1 pF MIM units (three in the runs quoted here). With 1.6 kohm and 1 pF a tap, a full-scale input step left the taps up to 7.5 mV off at the next sampling edge and gave wrong codes. The string now returns them within 1.78 mV at every corner (tap_settling, at most 2 mV), and the peak kick, steps included, is at most 6.3 mV. These two figures are from `signoff sim signoff/saarl.toml kickback` at commit a5e81b7, not from the CI run above.
- The bench feeds the ladder ends through 10 ohm, so the end taps sit about 16 mV inside the ideal levels (T1 at 0.841 V and T15 at 1.159 V at tt), a gain error of 9% with equal steps. A reference that senses at the ladder ends removes it.
