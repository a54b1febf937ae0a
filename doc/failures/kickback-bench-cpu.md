# Kickback bench: run time over the budget

## What failed

The first version of `benches/kickback.sp` took about 55 CPU-seconds a run through `signoff sim`, and 93 to 126 s in hand runs, against a budget of about 40 s.

## Cause

Two separate causes.

- The hand runs started ngspice without the kit's start-up settings. Without `set ngbehavior=hsa` the set-up of 15 slices alone took 47 s, and it grew as the square of the slice count (1 s for one slice, 5.3 s for five). signoff writes that setting into its own start-up file, so its runs were not affected. With it the set-up takes 3 s.
- `.tran 10p` also caps the internal step at 10 ps, so every one of the 1,856 time points was 10 ps apart even where nothing moved.

## Fix

Hand runs use a start-up file with the settings that signoff writes. The bench now simulates 4.5 cycles instead of 5.5 and measures the edges of the third and fourth cycles only (the largest disturbance of later cycles agreed within 0.1 mV), and its step is 25 ps. A 50 ps step read the peaks 3% low, while 25 ps agreed with 10 ps within 0.2%. One run now takes about 29 CPU-seconds through `signoff sim`.
