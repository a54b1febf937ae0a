# Model SNDR: the reference feeds compress the taps

## What failed

The model bench gives 21.38 to 22.63 dB of SNDR over two samples at each of the five corners in the CI run of commit 806f81e, against the 22 dB of the specification, with six of ten samples under.

## Cause

The benches feed each ladder end through 10 ohm. Since the ladder became a 200 ohm string (design review DR14), that is 9% of it, so the taps span 0.841 to 1.159 V at tt instead of 0.825 to 1.175 V, and the converter's transitions sit where the taps are (0.841 to 0.844 V and 1.159 to 1.163 V in the ramp of the same run). A full-scale sine of 0.8 to 1.2 V then clips at both ends. On the table that the model bench printed at commit 904eaba (hand runs of `saarl.model`, noise off), the tt taps with no offsets give 22.26 dB, ideal taps with that sample's offsets 24.25 dB and ideal taps with no offsets 25.59 dB. A copy of the model bench with 1 ohm in each feed gives 24.47 and 24.61 dB at ff_cold (`signoff sim signoff/saarl.toml model --corner ff_cold` on a copy of commit ebf1519, outside CI).

## Fix

Not made. The reference drive has to be decided for the converter as a whole: a stiffer reference source stated as an operating condition, which changes every bench that holds the ladder, or sensed ladder ends. Until then the row stays in `signoff/pending` with its figure.
