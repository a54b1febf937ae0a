# Slice layout: DRC at shared guard rings

## What failed

The first GDS had 134 licon.2 and 31 li.3 errors in KLayout (121 and 95 in Magic), and 25 diff/tap.3 errors.

## Cause

- Single devices of different widths sat in abutting rings. Where a ring edge was shared by rings of unequal height, both rings placed their own tap contacts on it at different heights (licon.2).
- A tie of the ring to a rail is an mcon, whose li is 0.29 um tall on a ring edge of 0.17 um. Beside a neighbour's ring edge it left li gaps of 0.155 um (li.3).
- The latch NMOS row and the band above it had ring centre lines only 0.2 um apart (diff/tap.3).

## Fix

Single devices are drawn with no contacts on the left and right sides of their rings (glc and grc 0), so a shared edge has none, and the upper edge of each ring and every tied edge of a row is widened to 0.29 um of li along its whole length. Bands are at least 0.5 um apart. Drain vias beside a source bar also move 15 nm off the bar, which cleared 16 m1.2 errors.
