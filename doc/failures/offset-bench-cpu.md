# Offset bench: CPU time of the trip-point search

## What failed

The offset bench took about 11 CPU-minutes a corner (60 runs of 30 mismatch samples at two rates, 684 s in the CI run of commit 4175d51), the largest share of the CI budget after the converter.

## Cause

Each run searched ten binary steps over +-30 mV, and each step simulated 4.2 ns with `tran 10p`, which also caps the internal step at 10 ps. The window was five to six sigma of the slice, and the run went on for 0.6 ns after the outputs were read.

## Fix

- Nine steps over +-16 mV, about four sigma of the slice at its 4.2 mV target, leave 0.0625 mV of resolution. A trip point outside the window ends the search against a bound, and the bench prints nothing for that tap, so the row fails.
- The run stops at 3.7 ns, 1.3 ns after the latest CLKS edge that 250 MS/s and faster can give. A slower clock would read after the end of the run, and the bench then prints nothing.
- `tran 20p`. On one slice pair at ff_cold with a fixed 10 mV shift on M13 (offsets near 2.6 mV), 20 ps gave the same trip points as 10 ps within 0.05 mV, while 40 ps moved one of them by 0.06 mV.

On the cells of commit ec7e02f at ff_cold, without mismatch, one run took 12.5 CPU-seconds with the old search and 8.0 CPU-seconds with the new one (hand runs of the deck that signoff writes, 2026-12-25), 36% less. The two searches gave the same trip points within 0.05 mV.

## Status

Half the CPU time is not reached. A further cut needs analog information from each step, because nine binary decisions are the least that cover +-16 mV at 0.0625 mV.

On the extracted slice of commit 9c1eea0 two top-tap samples at ss_cold had their trip point outside +-16 mV, so the row read no value. The window is now +-32 mV. With the model and agreement benches added, the whole of CI took 190 CPU-minutes (CI run of commit e4c33a2), so the search takes eight steps there, 0.25 mV of resolution, and the converter bench's wake-up section is 12 cycles instead of 24 (the wake-up takes 3).
