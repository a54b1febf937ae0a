# Clock driver: the kit cells as laid out widened EQS and cost the offset

This limit is not reached. With the clock driver's four kit cells simulated as the kit lays them out, the offset sigma at ss_cold missed the specification's 5 mV at both end taps (6.07 and 10.04 mV), and no clock driver tried ended EQS soon enough at ss_cold without losing the recovery row at tt. Reset switches of twice the width let EQS end 0.74 ns before CLKS at ss_cold; with a clock driver of our own devices the top tap comes to 6.33 mV there and under 5 mV at the other corners, but ss_cold still misses at both taps (6.16 and 6.33 mV on 30 samples), and the bottom tap at ff_cold reads 5.18 mV on the fix's 30 draws (below).

## What failed

Every bench took the clock driver's kit cells (inv_1, clkinv_2, clkdlybuf4s50_1, nand3_4) from the kit's plain SPICE netlists. Those netlists carry no junction areas, so ngspice gives the drains and sources none, and no wiring. The delay cell and the NAND3 time EQS through their internal nodes, so on the cells as built EQS is about 30% wider and starts a little later, and the preamplifier has less time to amplify before CLKS.

signoff 1.6c cannot give a kit cell inside one of our schematic cells its extracted netlist (signoff/pending, tool_kit_cells_in_schematics). The clock driver therefore holds the four cells as subcircuits of its own file: the kit's devices and sizes, with the drain and source areas and perimeters that `signoff extract signoff/saarl.toml sky130_fd_sc_hd__clkdlybuf4s50_1` (and the other three) gives for the kit's layout, and that extraction's wire capacitance lumped for each net. On the slice timing bench (`signoff sim signoff/saarl.toml slice_timing`) EQS starts, ends and lasts within 3 ps of the same run folders with the four cells' extracted netlists themselves put in:

| Corner | EQS start, plain / as laid out (ns) | EQS width | End of EQS to CLKS |
|---|---|---|---|
| tt | 0.51 / 0.52 | 0.51 / 0.67 | 1.10 / 0.93 |
| ss_cold | 0.72 / 0.745 | 0.90 / 1.19 | 0.53 / 0.22 |
| ss_hot | 0.72 / 0.74 | 0.74 / 0.99 | 0.71 / 0.43 |
| ff_cold | 0.37 / 0.38 | 0.39 / 0.50 | 1.33 / 1.21 |
| ff_hot | 0.41 / 0.42 | 0.41 / 0.53 | 1.28 / 1.15 |

The offset bench (`signoff sim signoff/saarl.toml offset`, 30 fixed seeds) then gives, bottom / top tap: 3.83 / 5.63 mV at tt, 6.07 / 10.04 at ss_cold, 4.13 / 5.84 at ss_hot, 4.06 / 5.62 at ff_cold and 3.12 / 4.74 at ff_hot, against 2.95 / 4.43, 4.76 / 6.83, 3.56 / 4.64, 3.71 / 4.98 and 2.79 / 4.15 mV with the plain netlists. The transcribed cells hold the same transistors as the plain netlists, so both runs draw the same mismatch for the slices: at ff_hot, where EQS moves least, the thirty samples of the two runs correlate at 0.99 at both taps, and the plain run gives the CI run's 2.79 / 4.15 mV. On the decision bench the ss_cold bottom-tap case takes 1.029 ns and the ff_cold top-tap case 0.861 ns (0.919 and 0.521 ns with the plain netlists), and ss_hot takes 1.207 and 1.274 ns (1.159 and 1.185 ns), and the converter draws 9.26 mW at tt, 0.78 mW more than the 8.48 mW of the plain netlists (converter bench).

## Cause

The offset at ss_cold is set by the time that the preamplifier has between the end of EQS and CLKS: the less time, the less the latch's offset is divided down. Two of the kit delay cell's four stages are 0.5 um devices, its PMOS are hvt, and with junctions and wiring on its internal nodes it ends EQS 0.31 ns later at ss_cold, 0.28 ns at ss_hot and 0.17 ns at tt.

EQS cannot simply end sooner. The losing latch node must be back at VDD before EQS ends, because its rise couples through M9 or M10 into the preamplifier outputs and leaves the old sign there. The reset switches M15, M16 (3 um) bring it within 50 mV of VDD 0.93 ns after the falling CLK pin edge at tt, 1.33 ns at ss_cold and 0.74 ns at ff_cold. With the cells as laid out EQS ends 0.26 ns after that at tt, and the recovery row holds there; the two drivers below that ended EQS 0.05 and 0.12 ns after it at tt, run on the decision bench, lost the bottom-tap recovery there. If EQS ended that same 0.26 ns after the reset, scaled as the reset scales from tt to ss_cold, it would end about 0.45 ns before CLKS at ss_cold, less than the 0.53 ns of the plain netlists, which gave 5.71 / 6.18 mV over 300 samples. The clock driver alone cannot bring the ss_cold offset under 5 mV while the latch reset takes 1.33 ns there.

## Attempts

All were runs of the slice timing bench's run folders with the clock driver replaced (and, where named, the reset switches widened in the extracted slice), and where named of the decision and offset benches through `signoff sim` on a copy of the project with the changed cell. A clock driver with a different number of transistors reshuffles the slices' fixed-seed mismatch draws, so its 30-seed offsets are not comparable with the first cut's; 300 samples at ss_cold (`--samples 300`, earlier runs of the same cells) stand in where given. All but the last row ran with the 3 um reset switches.

| Clock driver | EQS end to CLKS, tt / ss_cold / ff_cold (ns) | Latch reset to EQS end, tt / ff_cold (ns) | Result |
|---|---|---|---|
| Own devices throughout: a long-PMOS delay stage (0.42/0.3 um, NMOS 0.42/0.5 um), an own NAND3 (4 um PMOS, 8 um NMOS a device), all with junction areas | 1.17 / 0.73 / 1.375 | 0.048 / 0.004 | decision bench: 0.967 ns at ss_cold bottom, 0.556 / 0.594 ns at ff_cold, 1.208 / 1.264 ns at ss_hot, but a 2 mV input after full scale keeps the old sign at tt, bottom tap (0.879 ns with the first cut). Offset at ss_cold 6.24 / 5.12 mV (30 samples), 5.91 / 5.24 mV (300 samples, an earlier run of the same cell) |
| The same with the delay PMOS at 0.15 um and a 1.5/1 um MOS capacitor on its output | 1.10 / 0.585 / 1.33 | 0.117 / 0.043 | decision bench: ss_cold bottom and ff_cold top decided wrong (3.6 and 2.1 mV on VIN), and the tt bottom-tap recovery lost |
| The same with a 3/1 um MOS capacitor | 0.97 / 0.36 / 1.24 | 0.242 / 0.128 | within 0.14 ns of the first cut at ss_cold: nothing to gain |
| A res_high_po delay (0.35 um by 4 and by 8 um) on a 3 by 3 um MIM capacitor in place of the long PMOS | 1.15 / 0.66 / 1.38 and 1.09 / 0.59 / 1.34 | 0.063 / -0.001 and 0.125 / 0.038 | the resistor is highest at the cold slow corner, so the end spread as before |
| Both long PMOS of the first design at 0.15 um | 1.33 / 0.98 / 1.50 | -0.109 / -0.133 | offset at ss_cold 4.81 / 4.21 mV (300 samples), but EQS ends before the losing latch node is back at every corner: on the slice timing bench the 2 mV decision has no value at tt and ss_cold, and the recovery case none at any corner (193 mV of the old sign at ss_cold) |
| With the 6 um reset switches: the first design with its two delay PMOS as pfet_01v8_lvt, 0.42/0.5 and 0.42/0.7 um (and 0.7 / 0.5, 0.5 / 0.5) | 1.17 / 0.80 / 1.41 (0.5 / 0.7) | 0.300 / 0.159 | tried for an end that moves less between ss_cold and ff_cold, so that ff_cold keeps the first cut's shorter amplifying time: the lvt stages ended EQS sooner at both, and at ss_cold 8.7 to 61 mV of the old sign was left after full scale |

## Fix

M15 and M16 are two 3 um fingers a side on a shared drain, drawn in the latch's PMOS band (DRC and LVS clean, 2743.5 um2 as before). The losing latch node is back within 50 mV of VDD 0.66 ns after the falling CLK pin edge at tt, 0.91 ns at ss_cold and 0.52 ns at ff_cold. The clock driver is the first attempt's, of our own devices with their junction areas, and ends EQS 0.19 to 0.51 ns after the latch node is back. The waveforms of EQ, EQB, EQDELAY, EQLATE, both latch nodes, the latch tail and the preamplifier tail at ss_cold and ff_cold on the slice timing bench show each net doing its job: the latch nodes are at VDD before EQS ends and the preamplifier's common mode in the alternating case climbs from 0.49 V at the end of EQS to 0.63 V at CLKS at ss_cold, where the first cut's went from 0.47 to 0.54 V in its 0.23 ns. EQDELAY dips to -0.38 V at ss_cold as EQB falls (-0.35 V at ff_cold), as it did with the first cut.

| Figure (hand runs, `signoff sim`) | First cut, kit cells as laid out | Fix |
|---|---|---|
| EQS end to CLKS, tt / ss_cold / ss_hot / ff_cold / ff_hot (ns) | 0.93 / 0.22 / 0.43 / 1.21 / 1.15 | 1.17 / 0.74 / 0.85 / 1.38 / 1.35 |
| Latch node back to EQS end, same corners (ns) | 0.26 / 0.61 / 0.53 / 0.14 / 0.20 | 0.30 / 0.51 / 0.47 / 0.19 / 0.21 |
| Offset sigma, bottom tap, 30 samples, same corners (mV) | 3.83 / 6.07 / 4.13 / 4.06 / 3.12 | 4.81 / 6.16 / 4.65 / 5.18 / 3.95 |
| Offset sigma, top tap, 30 samples (mV) | 5.63 / 10.04 / 5.84 / 5.62 / 4.74 | 4.60 / 6.33 / 4.57 / 4.96 / 3.66 |
| Offset sigma at ss_cold over more samples, bottom / top (mV) | 7.14 / 8.86 (79 samples) | not run |
| Offset sigma at ff_cold over more samples, bottom / top (mV) | 4.83 / 4.96 (95 samples) | 5.27 / 4.88 (121 samples) |
| Decision at 2 mV, bottom / top tap, tt / ss_cold / ss_hot / ff_cold / ff_hot (ns) | 0.763 / 0.800, 1.029 / none, 1.207 / 1.274, 0.582 / 0.861, none / none | 0.771 / 0.791, 1.009 / none, 1.208 / 1.253, 0.560 / 0.593, none / none |
| Recovery after full scale, same order (ns) | 0.879 / 0.803, 1.250 / none, 1.342 / 1.283, none / 0.788, none / none | 0.838 / 0.793, 1.065 / none, 1.319 / 1.263, 0.594 / 0.593, none / none |
| Metastable level above mid-supply at ff_cold (V) | 0.075 | 0.068 |
| Supply power at tt (mW) | 9.26 | 8.95 |
| Kickback at a tap, worst / tap error after a full-scale step, worst (mV) | not run | 5.00 (ff_cold) / 1.58 (ss_cold) |
| Decision at ss, 1.98 V, -40 C, bottom / top tap; recovery (ns) | 0.703 / none; 0.757 / none | 0.680 / 0.716; 0.702 / 0.716 |
| Decision of the drawn slice alone from its own CLK pin, tt / ss_cold / ss_hot / ff_cold / ff_hot (ns) | 0.557 / 0.630 / 0.754 / 0.414 / 0.627 (3 um switches) | 0.596 / 0.698 / 0.848 / 0.423 / 0.642 |

The fix changes the transistor count of the clock driver and of the slice, so its 30 fixed-seed draws are not the first cut's: each 30-sample figure is one estimate, with a standard error of about 13%. The first cut's 4.06 mV at the bottom tap at ff_cold, which met the row, and the fix's 5.18 mV, which does not, are two such estimates: over 95 and 121 samples (`--samples 150`, stopped early to free memory for other runs) the two designs give 4.83 and 5.27 mV there, 0.44 mV apart against a standard error of about 0.35 mV on each. Where the common mode comes closer to its balance by CLKS, as at ff_cold with the longer amplifying time, the latch's own offset rises (design-failure note on the converter input kick), so part of that difference is likely real. The bottom tap at ff_cold is close to 5 mV with either design.

## What is still open

The offset at ss_cold misses at both taps. There EQS ends 0.74 ns before CLKS, and the first cut's pull-downs still drag the common mode 0.24 V below its balance, so the preamplifier hands the latch 3.7 mV for 2 mV. Ending EQS sooner at ss_cold left a full-scale input's old sign on the outputs (41 mV with either delay PMOS at 0.15 um), because the equalizer needs about 0.9 ns there to erase it. The equalizer step that followed (an output clamp on a VCLAMP line and pull-downs at 0.6/0.6 um, design-failure note on the converter input kick) met the decision row; it moved the offsets at ss_cold to 7.09 mV (bottom) and 5.48 mV (top), and the figures of this note's tables are those of the cells before it.
