# PBIAS after power-down

## What failed

The converter bench reads PBIAS at the fourth rising CLK edge after PD falls and compares it with PBIAS at the last rising edge before PD rises (pbias_wake_v, pbias_wake_error_mv). The aim is 5 mV at every corner. With the shared bleeder reference of commit bd9ade6, which stays on in power-down, PBIAS is still 43 to 51 mV low at the fourth edge:

| Corner | Rate | PBIAS before PD (V) | pbias_wake_v (V) | pbias_wake_error_mv |
|---|---|---|---|---|
| tt | 250 MS/s | 0.561 | 0.512 | -48.7 |
| tt | 300 MS/s | 0.562 | 0.517 | -44.8 |
| ss_cold | 250 MS/s | 0.291 | 0.245 | -46.2 |
| ss_cold | 300 MS/s | 0.289 | 0.246 | -42.6 |
| ss_hot | 250 MS/s | 0.488 | 0.437 | -50.5 |
| ss_hot | 300 MS/s | 0.488 | 0.443 | -45.3 |
| ff_cold | 250 MS/s | 0.676 | 0.630 | -46.6 |
| ff_cold | 300 MS/s | 0.677 | 0.633 | -44.1 |

Runs: `signoff sim signoff/saarl.toml converter --corner tt -j 2 --out /tmp/bench-conv-tt` and the same with `--corner ss_cold`, `ss_hot` and `ff_cold` (each in its own folder), on commit f02a311, with the extracted slice. wake_cycles is still 3 at every corner, because the held mid-code input lies 12.5 mV from the nearest taps. A slice with its input near its threshold will see the error.

## Cause

PBIAS does not hold its level in power-down, even though the reference stays on. At tt it rises from 0.561 V to 0.655 V within three cycles after PD rises, settles back toward 0.619 V, and falls to 0.500 V when EN rises again. From there it returns with a time constant of about 31 ns (-57 mV at the first edge after PD falls, -16 mV eleven cycles later). We read this as the bleeders' own charge. With the tails cut, the preamplifier outputs rise to VDD and the 150 bleeders leave saturation. The extra channel charge and the 0.75 V drain step couple into the line through each gate. When EN rises, the same charge comes back at once. The line's only restoring path is the diode of the reference (about 14 kohm on about 1.7 pF).

## Fix

None yet, because the bias and preamplifier cells belong to the equalizer and bias work. Two estimates follow from the figures above. To stay within 5 mV at the fourth edge with today's step (about 120 mV), the line needs a time constant under about 4 ns, which means about eight times the reference current with the diode widened in proportion. Alternatively the step itself must shrink to about 7 mV. That would take keeping the bleeders' drains near their operating level in power-down, or about 30 pF more from PBIAS to VDD (estimate), which is not practical.
