# Latch: the SR latch state moved its trip point

## What failed

With the latch nodes wired straight to the SR latch inputs, a latch-alone transient at tt (ideal inputs through 20 kohm and 60 fF, binary search of the input difference over nine decisions) tripped at +16.6 mV with the SR latch holding Q = 0 and at -16.6 mV with Q = 1. At the common mode left by a full-scale input the shift grew past 100 mV. In the recovery case the slice repeated its previous decision.

## Cause

The gate capacitance at an SR latch input depends on the state of the NAND that it drives (the NMOS of the set side is inverted or not). A difference of 1 to 2 fF on 20 to 30 fF latch nodes, over a 0.6 V common-mode fall, is a differential step of tens of mV before regeneration starts.

## Fix

Two equal inverters (L7, L8) buffer each latch node. Both first inverters start in the same state, so the latch sees a balanced load. The same search gave +-0.2 mV, the resolution of the search. The first inverter switches near mid-supply, under Vm, so an undecided latch leaves both slice outputs high.
