# Converter bench: a 45-minute run

## What failed

The first converter bench used `.tran 10p` with ngspice's default sparse solver. A 40 ns cut of it took 158 s of transient time at tt, so the full 170-cycle record (680 ns) would have taken about 45 CPU-minutes, and the two converter runs at tt (250 and 300 MS/s) were stopped after 14 minutes. At eight converter runs a landing that alone is over the 180 CPU-minute cap of CI.

## Cause

The print step of `.tran` is also ngspice's largest time step, so a 10 ps step held the solver to more than 4,000 points for 40 ns, about 37 ms each for some 1,700 transistors. A hand run without signoff's start-up file also spent 80 s expanding the kit's device subcircuits, which `set ng_nomodcheck` and `set ngbehavior=hsa` bring down to 5 s.

## Fix

The bench sets `.option klu` and `.tran 100p`. On the same 40 ns cut the transient took 27.7 s (634 points), and 36 s with a 50 ps ceiling. The truncation-error control still shortens the step around every edge. The whole converter run at tt then took 8.9 minutes of wall time for the two clock rates together (`signoff sim signoff/saarl.toml converter --corner tt`, 16.8 CPU-minutes).
