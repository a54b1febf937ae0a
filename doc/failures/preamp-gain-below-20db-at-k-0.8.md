# Preamplifier: 20 dB out of reach with k = 0.8 and plain loads

## What failed

With the diode and cross-coupled loads alone, no size met the 20 dB gain row at every corner and both end taps. Operating-point runs of the pair (nfet_01v8_lvt, 20 um2 a side), a four-unit tail and loads of pfet_01v8 at L = 0.15 to 0.25 um gave these gains with k = 0.8:

| Loads (Wd, L) | ss_cold bottom | ss_cold top | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 8 um, 0.18 um | 19.4 dB | 15.5 dB | 19.4 to 19.8 dB | 17.7 dB | 18.3 dB |
| 16 um, 0.2 um | 19.2 dB | 13.8 dB | 19.2 to 19.5 dB | 18.6 dB | 19.1 dB |
| 24 um, 0.18 um | 18.1 dB | 16.9 dB | 18.4 to 18.6 dB | 16.7 dB | 17.4 dB |

k = 0.9 reached 19.6 dB at ff_cold and left T near 0.82, with no room for load mismatch.

## Cause

|Vthp| is 0.97 V at L = 0.18 um and ss_cold, so the loads must run near weak inversion to leave the pair out of triode at the top tap. Their gm/Id (17 to 20 cold, 12 hot) is then close to the pair's, and A = gm_n/(gm_d - gm_c + gds) stays below about 2/(1 - k) even before gds. Short loads add 15 to 25 uS of gds.

## Fix

Each output gets a long-channel PMOS bleeder (P5) that supplies 15 of the 20 uA, biased from its own 20 uA branch of the mirror. The loads carry about 5 uA, their gm falls by four, and k drops to 0.6. The sizing bench now gives 21.4 to 24.6 dB over the five corners and both taps, T of 0.46 to 0.48, and T at the 3 sigma load mismatch point of 0.57 to 0.69. The cost is a 20 uA reference branch in each slice, and a slow common-mode recovery after full-scale inputs (see overdrive-recovery.md).
