# Latch: 39 mV of offset with a strong tail

## What failed

The first offset bench at tt (30 samples) gave sigmas of 8.9 mV at the bottom tap and 12.2 mV at the top tap. A latch-alone search with the kit's mismatch on (12 samples, ideal inputs) gave 39 mV at the latch input, against the 25 mV that the budget allows.

## Cause

M13 and M14 (2/0.4 um) carry the tail current through the common-mode fall, hundreds of uA, while M9 and M10 carry about 5 uA. The mismatch current of the cross-coupled NMOS therefore competes with gm9 times the input, and its threshold sigma of 6 mV a device was multiplied by gm13/gm9. Making M13 five times larger halved the offset; a weaker tail alone did not reduce it.

## Fix

M13 and M14 went to 6/0.5 um (3 um2), M9 and M10 to twelve units a side, the keepers to 3/0.3 um to hold Vm, and the first buffer inverter to a mid-supply threshold to win back speed. The same search gave 9.7 mV at the latch input. The offset bench with 10 samples now gives 3.5 and 3.7 mV at tt, 3.2 and 3.4 mV at ss_hot and 3.5 and 3.9 mV at ss_cold.
