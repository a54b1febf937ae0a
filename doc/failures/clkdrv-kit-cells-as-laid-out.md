# Clock driver: the kit cells as laid out widen EQS and cost the offset

This limit is not reached. With the clock driver's four kit cells simulated as the kit lays them out, the offset sigma at ss_cold misses the specification's 5 mV at both end taps, and no clock driver tried ends EQS soon enough at ss_cold without losing the recovery row at tt.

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

All were runs of the slice timing bench's run folders with the clock driver replaced, and where named of the decision and offset benches through `signoff sim` on a copy of the project with the changed cell. A clock driver with a different number of transistors reshuffles the slices' fixed-seed mismatch draws, so its 30-seed offsets are not comparable with the first cut's; 300 samples at ss_cold (`--samples 300`) stand in.

| Clock driver | EQS end to CLKS, tt / ss_cold / ff_cold (ns) | Latch reset to EQS end, tt / ff_cold (ns) | Result |
|---|---|---|---|
| Own devices throughout: a long-PMOS delay stage (0.42/0.3 um, NMOS 0.42/0.5 um), an own NAND3 (4 um PMOS, 8 um NMOS a device), all with junction areas | 1.17 / 0.73 / 1.375 | 0.048 / 0.004 | decision bench: 0.967 ns at ss_cold bottom, 0.556 / 0.594 ns at ff_cold, 1.208 / 1.264 ns at ss_hot, but a 2 mV input after full scale keeps the old sign at tt, bottom tap (0.879 ns with the first cut). Offset at ss_cold 6.24 / 5.12 mV (30 samples), 5.91 / 5.24 mV (300 samples, an earlier run of the same cell) |
| The same with the delay PMOS at 0.15 um and a 1.5/1 um MOS capacitor on its output | 1.10 / 0.585 / 1.33 | 0.117 / 0.043 | decision bench: ss_cold bottom and ff_cold top decided wrong (3.6 and 2.1 mV on VIN), and the tt bottom-tap recovery lost |
| The same with a 3/1 um MOS capacitor | 0.97 / 0.36 / 1.24 | 0.242 / 0.128 | within 0.14 ns of the first cut at ss_cold: nothing to gain |
| A res_high_po delay (0.35 um by 4 and by 8 um) on a 3 by 3 um MIM capacitor in place of the long PMOS | 1.15 / 0.66 / 1.38 and 1.09 / 0.59 / 1.34 | 0.063 / -0.001 and 0.125 / 0.038 | the resistor is highest at the cold slow corner, so the end spread as before |
| Both long PMOS of the first design at 0.15 um | 1.33 / 0.98 / 1.50 | -0.109 / -0.133 | offset at ss_cold 4.81 / 4.21 mV (300 samples), but EQS ends before the losing latch node is back at every corner: on the slice timing bench the 2 mV decision has no value at tt and ss_cold, and the recovery case none at any corner (193 mV of the old sign at ss_cold) |

## Next step

The offset at ss_cold needs the latch reset sooner there (wider M15, M16, on the drawn slice, with their load on CLKS), or a latch whose offset depends less on the preamplifier's common mode, as the design-failure note on the converter input kick says. The clock driver keeps the first cut's kit cells, simulated as laid out.
