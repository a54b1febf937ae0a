# Model SNDR: the reference feeds compress the taps

## What failed

The model bench gives 21.38 to 22.63 dB of SNDR over two samples at each of the five corners in the CI run of commit 806f81e, against the 22 dB of the specification, with six of ten samples under.

## Cause

The benches feed each ladder end through 10 ohm. Since the ladder became a 200 ohm string (design review DR14), that is 9% of it, so the taps span 0.841 to 1.159 V at tt instead of 0.825 to 1.175 V, and the converter's transitions sit where the taps are (0.841 to 0.844 V and 1.159 to 1.163 V in the ramp of the same run). A full-scale sine of 0.8 to 1.2 V then clips at both ends. On the table that the model bench printed at commit 904eaba (hand runs of `saarl.model`, noise off), the tt taps with no offsets give 22.26 dB, ideal taps with that sample's offsets 24.25 dB and ideal taps with no offsets 25.59 dB. A copy of the model bench with 1 ohm in each feed gives 24.47 and 24.61 dB at ff_cold (`signoff sim signoff/saarl.toml model --corner ff_cold` on a copy of commit ebf1519, outside CI).

## Fix

The benches now model the reference source as one that senses each ladder end at its pin. Each end is still forced through 10 ohm, but an integrating loop with a unity-gain frequency near 160 kHz sets the source so that the pin sits at VREFP or VREFN, so the string's 2 mA drops nothing at DC while the taps see the same 10 ohm at the clock's frequencies as before. The converter, kickback, model and agreement benches share this source (`saarl/blocks.py` writes it for the last two). The datasheet states it as an operating condition: the reference must hold the ladder ends at 0.8 and 1.2 V at 2 mA, for example by sensing them.

With it, `signoff sim signoff/saarl.toml model` gives 24.77 and 24.78 dB at ff_cold and 23.88 and 24.14 dB at ss_cold (23.07 and 23.40 dB at 300 MS/s), and the taps of the ff_cold sample lie at 825.3 to 1175.1 mV. The kickback bench at ff_cold reads 5.22 mV against the 5.24 mV of the CI run of commit 806f81e, as expected from an unchanged drive at high frequency, and its tap settling 1.14 mV. These were hand runs of `signoff sim` at one corner each on the working tree; the CI run named in the README has the figures at every corner.

In the CI run of commit 476407f the model gives 23.88 to 25.08 dB over the ten samples (worst ss_cold, sample 1) and 23.07 dB at worst at 300 MS/s, and the converter's ramp at tt places its first transition between 0.8246 and 0.8279 V and its last between 1.1759 and 1.1791 V.
