# Latch: a slow reset carried the old decision into the next cycle

## What failed

Once the keepers were gated off on the losing side, the recovery cases of the decision bench failed at tt, ss_cold and ss_hot (no recovery_time_ns), and the metastable case parted 0.25 ns after the edge. In the full-scale low case at ss_cold and vcm = 1.175 V, the preamplifier difference was -2.5 mV when EQ ended but -8.1 mV (the old sign) at the next edge, with +2 mV at the input.

## Cause

The losing latch node now falls to 0 V, and its 1 um reset switch (M15 or M16) took about 1 ns to bring it back to VDD, until after EQ had ended. Its rise coupled through the Cgd of M9 or M10 into the preamplifier output, and the slow differential mode of the preamplifier kept that step past the next edge.

## Fix

M15 and M16 are 3 um wide, so the losing node is back at VDD within the EQ pulse. All recovery cases then decided correctly at the five corners, and the metastable case held until the falling edge.
