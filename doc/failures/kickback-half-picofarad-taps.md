# Kickback: 0.5 pF a tap left too little margin

## What failed

With 0.5 pF of `cap_mim_m3_1` on each tap, `benches/kickback.sp` at tt gave 6.4 mV at vin = 1.0125 V, 7.3 mV at 0.8125 V and 7.4 mV at 1.1875 V, against a design target of 5 mV and the specification's limit of 10 mV. With 0.75 pF the tt figures fell to 4.7 to 5.1 mV, but ff_cold reached 8.5 mV.

## Cause

The largest disturbance follows the falling clock edge, not the rising one. While EQS is high the equalizer collapses the preamplifier outputs of every slice, one of them by about 0.7 V at ff_cold, and the change couples through the Cgd of the input pair into all 15 taps at once. Because the kick is common to all taps, the ladder returns it only through its slowest mode (about 2 ns with 0.75 pF), so the peak is close to the coupled charge over the tap capacitance. The kick scaled as 1/C over 0.5, 0.75 and 1 pF. The ff corner is the worst because its MIM capacitance is the lowest and its supply the highest.

## Fix

Each tap now has 1 pF (22.2 um square). The same bench gives:

| Corner | vin 0.8125 V | vin 1.0125 V | vin 1.1875 V |
|---|---|---|---|
| tt | 3.8 mV | 3.7 mV | 3.9 mV |
| ss_cold | 3.7 mV | 3.6 mV | 3.6 mV |
| ss_hot | 2.5 mV | 2.5 mV | 1.8 mV |
| ff_cold | 6.1 mV | 6.0 mV | 6.5 mV |
| ff_hot | 4.5 mV | 4.4 mV | 4.7 mV |

The ladder area grows by about 3,700 um2 of MIM.
