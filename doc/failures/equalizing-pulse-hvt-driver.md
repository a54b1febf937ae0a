# Clock driver: the equalizing pulse was too weak at ss_cold, and the slice benches hid it

## What failed

The decision and offset benches fed the slices an ideal 0.6 ns EQ pulse through 50 ohm, at every corner. The clock driver's real pulse is different at each corner (0.37 ns at tt, 0.65 ns at ss_cold in the clock driver check), so the recovery row was judged on a pulse that the converter never sees. With the slices' CLK and EQ taken from saarl_clkdrv instead, loaded by capacitors for the other slices, the recovery case failed at ss_cold at both end taps: one cycle after a full-scale input, the preamplifier outputs still carried 150 mV of the old sign at the rising edge, and the slice gave the old sign (no recovery_time_ns was printed). The other corners still decided correctly.

## Cause

Every PMOS in sky130_fd_sc_hd is pfet_01v8_hvt. At ss_cold and 1.62 V the clkinv_16 that drove EQS took about 0.45 ns to lift its 284 fF of load and reached only 1.54 V before the pulse ended. The pull-downs of the equalizer stayed on for 0.45 ns instead of 0.2 ns, and brought the common mode of the preamplifier outputs down to 0.7 to 0.85 V. There, with EQ at 1.54 V, the NMOS half of the transmission gate (lvt, with its source at 0.7 V) barely conducts, and the PMOS half is off, so the short did not equalize the outputs.

## Fix

- The last stage of the EQS driver is now an inverter of our own on pfet_01v8 (40 um) and nfet_01v8 (16 um), driven by a nand3_4. At ss_cold, EQS now reaches the rail in about 0.2 ns and stays there for about 0.55 ns. The decision bench (`signoff sim signoff/saarl.toml decision`, all corners, 2026-12-25) now gives EQS widths at mid-supply of 0.44 ns at tt, 0.77 ns at ss_cold, 0.64 ns at ss_hot, 0.34 ns at ff_cold and 0.36 ns at ff_hot, and recovery times of 0.37 to 0.97 ns over all corners and both rates, worst at ss_hot; 0.64 to 0.69 ns at ss_cold.
- The sharper EQS edges collapse the preamplifier outputs faster, and the kick into the taps at ff_cold rose from 8.0 to 9.0 mV (`signoff sim signoff/saarl.toml kickback --corner ff_cold`, vin 1.1875 V), inside the 10 mV limit with less margin than before.
- The decision and offset benches now take CLKS and EQS from saarl_clkdrv, with capacitors for the other slices' clock and EQ pins (5.1 and 13.6 fF a slice) and for the spines. The decision bench prints the width of the pulse (eqs_width_ns) at every corner. Each SR latch output in the decision, offset and kickback benches drives 24 fF: the heaviest thermometer input of the encoder (17.7 fF in the typical Liberty) and 6 fF of wire.
- The CI run of commit 4175d51 shows two side effects in the converter bench. The supply power at tt rose from 4.17 to 4.30 mW, and the wake-up after power-down at tt went from 1 to 7 cycles: the codes are right for the first four cycles after PD falls, wrong in the fifth and sixth (11 and 15 against 8) and right from then on. Over the corners the wake-up is now 7 to 9 cycles, inside the architecture's 16. The wrong codes while the bias settles have not been traced to their cause yet. The largest power-down current over the corners rose from 15 uA (earlier CI run) to 20 uA, at ff_hot; the leakage of the new standard-threshold PMOS is the likely cause, but it has not been checked.
