# Ladder: taps still off after a full-scale step

## What failed

The ladder of 1.6 kohm with 1 pF a tap could not follow a full-scale input step. A copy of `benches/kickback.sp` that steps VIN from 0.8 V to 1.2 V and back, at two falling and two rising CLK edges, gave these tap errors at the next rising edge at tt, against each tap's operating point:

| Step | Worst tap error |
|---|---|
| up at a falling edge | 5.9 mV |
| down at a falling edge | 7.5 mV |
| up at a rising edge | 2.9 mV |
| down at a rising edge | 3.8 mV |

The peak disturbance after the steps was 16.2 mV, against the specification's 10 mV for kickback. The project allows 2 mV at the sampling edge (design review DR14), where the converter gave one-code errors after steps of 105 to 291 mV.

## Cause

A step moves the common source of every pair whose slice changes sign, and the tap-side input devices couple it into the taps. All taps move together, so the ladder returns the charge only through its slowest mode, about 16 segments of 100 ohm against 1.25 pF a tap (decoupling and slice inputs), several nanoseconds long. The peak is close to the coupled charge over the tap capacitance, and the error at the edge is that peak decayed over half a period (a step at the falling edge) or a whole one.

## Fix

The segments are eight parallel units of 5.73 um by 0.5 um, 200 ohm for the string, and every tap has three 1 pF MIM units. The bench now steps VIN after its held section and prints `tap_settling_mv`, and its `kickback_mv` includes the edges of the steps. The ladder current is fed by the bench and does not count in the supply power.

We tried the two knobs in the same copy of the bench (`signoff sim` at each corner, the steps only, on the cells of commit 55fff73 for the first six rows and of 60a9b15 for the rest):

| String | Tap decoupling | Corner | Peak | Worst error at the edge |
|---|---|---|---|---|
| 1.6 kohm | 1 pF | tt | 16.2 mV | 7.5 mV |
| 400 ohm | 1 pF | tt | 11.9 mV | 1.6 mV |
| 200 ohm | 1 pF | tt | 8.9 mV | 0.97 mV |
| 200 ohm | 1 pF | ff_cold | 12.2 mV | 1.28 mV |
| 400 ohm | 2 pF | tt | 7.5 mV | 2.25 mV |
| 400 ohm | 2 pF | ff_cold | 9.6 mV | 2.0 mV |
| 200 ohm | 2 pF | tt | 6.3 mV | 0.90 mV |
| 200 ohm | 2 pF | ff_cold | 8.2 mV | 1.16 mV |
| 200 ohm | 2 pF | ss_hot | 4.8 mV | 1.11 mV |
| 200 ohm | 3 pF | tt | 4.8 mV | 1.17 mV |
| 200 ohm | 3 pF | ff_cold | 6.1 mV | 1.13 mV |

More capacitance alone lowers the peak but slows the return, so the error at the edge grows (400 ohm, 1 to 2 pF). A lower resistance shortens the return at every capacitance. With 200 ohm, 3 pF keeps the error at the edge near that of 2 pF and lowers the peak at ff_cold from 8.2 to 6.1 mV.

## Side effects

- The bench feeds the ladder ends through 10 ohm each, so the string now draws about 1.8 mA and the ends sit 18 mV inside VREFP and VREFN. The taps keep equal steps, but the full scale shrinks by 9% (T1 at 0.841 V and T15 at 1.159 V at tt instead of 0.825 and 1.175 V). A reference that senses at the ladder ends removes this. The benches now have such a reference (design-failure note on the model SNDR and the reference feeds).
- The MIM area is about 22,000 um2, three times the old ladder's.
- With the slice devices of commit ec7e02f merged (commit a5e81b7), the worst tap error in the bench's run with the steps rose from 1.34 to 1.78 mV (ss_cold), and at 300 MS/s from 1.72 to 2.20 mV, over the stretch row's 2 mV. We have not yet separated which device change moved it.

With the drawn slice the tap error at ss_cold reached 2.06 mV with three units a tap and 1.95 mV with four. After the clock driver's CLKS stage was widened (design-failure note on the bench slice loads) the CI run of commit e4c33a2 gave 2.01 mV with four, so each tap now has five 1 pF units: `signoff sim signoff/saarl.toml kickback --corner ss_cold -j 3` then gives 1.81 mV (2.59 mV at 300 MS/s, a stretch row).
