# Top tap at sf cold: the headroom came back before the gain did

## What failed

The plan moved the loads only by the Vsg that the pair's 0.1 V asked for at sf, 1.62 V, -40 C (about 35 mV). That step gives the drain-source voltage but not the 20 dB. The sizing bench (`signoff sim design/crossings.toml sizing --corner sf_1v62_cold -j 2`, cells of commit 0a55fe6 with every P3 and P4 length edited) gave:

| Load length | Load Vsg, top tap | Pair Vds | Pair Vds - Vdsat | Gain, top tap | Loop gain |
|---|---|---|---|---|---|
| 0.18 um (first cut) | 1.004 V | 69 mV | 11 mV | 13.1 dB | 0.22 |
| 0.17 um | 0.982 V | 89 mV | 31 mV | 17.4 dB | 0.31 |
| 0.165 um | 0.969 V | 101 mV | 44 mV | 18.9 dB | 0.34 |
| 0.16 um | 0.955 V | 114 mV | 57 mV | 20.0 dB | 0.37 |
| 0.155 um | 0.940 V | 129 mV | 73 mV | 20.7 dB | 0.39 |
| 0.15 um | 0.923 V | 146 mV | 89 mV | 21.1 dB | 0.40 |

## Cause

With 0.1 V across it the pair is only 44 mV out of triode, and its gds (about 60 uS a side at 0.165 um) still takes the gain. The gain needs about 50 mV of Vsg back, not 35 mV. Each step toward 0.15 um also takes current from M9 and M10, whose gates sit at the loads' Vsg (design review DR28), so we stopped at the first length that met both figures.

## Fix

Loads (P3, P4) at 0.16 um, five diode and three cross-coupled fingers a side as before, so k stays 0.6. The preamp bench (`signoff sim design/crossings.toml preamp --corner sf_1v62_cold -j 2`) gives 20.01 dB at the top tap and 24.7 dB at the bottom tap. The margin is thin. At 0.155 um it would be 0.7 dB, at the cost of M9 and M10 about a quarter wider again.
