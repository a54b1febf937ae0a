# Slice layout: wiring load on the preamplifier outputs and latch nodes

## What failed

The first clean layout put about 72 fF of extracted wiring on each preamplifier output (PREP, PREN) and 41 fF on each latch node (XP, XN), where the schematics estimated 10 fF and 2 fF. With it the converter's decision bench read 1.44 ns at ss_hot against the 1.2 ns limit, and the overdrive recovery case failed.

## Cause

The floorplan caused it. The sixteen M9 and M10 units of each side were drawn as 32 fingers of 0.8 um in two rows about 16 um wide. Each row carried four met2 gate tracks of PREP and PREN and two drain tracks of XP and XN across its whole width. The trunks of these four nets ran outside the widest rows (PREP and PREN at 6 um from the slice axis, XP and XN at 7.8 um), so every track ran on past the devices to reach them.

## Fix

- M9 and M10 are drawn as eight fingers of 3.2 um a side, four a side in each of the two rows. The rows are 5 um wide, and their drain columns stay interior, two of each latch node per row.
- The PREP and PREN trunks moved in to 4.4 um from the axis and the XP and XN trunks to 2.4 um, where no trunk of another net shares their height. Positions at 3.2 and 3.6 um are not free, because a met3 trunk there meets the EQLATE trunks of the equalizer bands.

The totals below are the sums of every capacitor on the net in the netlist of `signoff extract signoff/saarl_slice.toml`. The decision time is from `signoff run signoff/saarl_slice.toml -j 1` (SIGNOFF PASS).

| Net or figure | First cut | Now |
|---|---|---|
| PREP, PREN | 72.0, 71.8 fF | 55.7, 55.6 fF |
| XP, XN | 40.9, 40.9 fF | 30.0, 30.1 fF |
| VDD | 231.4 fF | 220.6 fF |
| VSS | 205.5 fF | 211.5 fF |
| EQLATE | 19.0 fF | 19.9 fF |
| Other nets over 10 fF (PBIAS, EQB, EQ, EQDELAY, TAIL, INP, INN) | within 0.2 fF of now | |
| Area | 2264 um2 | 2364 um2 |
| Decision time of the slice bench | 1.14 ns at ss_hot | 1.05 ns at ss_hot, 0.51 ns at ff_cold |

The slice still decides both signs of 2 mV at the five corners. The largest remaining difference between the two sides of a switching net is 0.16 fF, from TAILL to the latch nodes.

## Open

The four nets are still well above their targets of 30 fF and 12 fF, and the converter's decision bench and its overdrive recovery case have not been rerun with this layout. Further trials on this floorplan gave little:

- Four fingers of 6.4 um a side took 1.7 fF off PREP and 0.5 fF off XP, but added 13 fF to VDD and 15 fF to VSS and 130 um2 of area.
- One row of sixteen M9 and M10 fingers took 1.4 fF off PREP, but left PREN 0.8 fF lighter than PREP and failed DRC. The two rows with swapped gate tracks are what keep the sides equal, since the source bars to the rail pass only the upper tracks of a row.
- The input pair as four fingers of 10 um a side, with one neutralizing device of 10 um a side in each row, made the rows narrower but taller and added 2.3 fF to PREP.
- Equalizer switches split into two devices a side (2 um NMOS, 4 um PMOS) made the bands 4 um shorter but added 3.9 fF to PREP through the extra stubs.
- PREP and PREN on the lowest levels of the equalizer channels took 1.2 fF off PREP, but added 3 to 5 fF to each of EQ, EQB, EQDELAY and EQLATE, whose stubs then cross them.
- XP and XN trunks at 1.6 um from the axis gave no gain and failed DRC.

The rest of the load is spread over the stacked floorplan. The PREP trunk runs 63 um, from the input pair past the equalizer bands, the bleeders and the loads to the M9 rows, and the XP trunk runs 39 um through three latch bands to the NMOS pair. The device wiring of the equalizer switches alone puts PREP and PREN columns 0.21 um apart over 24 um. A squarer cell, with the equalizer and bleeders beside the load row rather than below it and the latch bands merged into one block around M13 and M14, is needed to reach the targets.

The equalizer halves later moved into rows of their own (design-failure note on the drawn slice's margins, second pass), which took PREP and PREN to 51.4 fF with the wider equalizer. XP and XN are unchanged at 31.7 fF. Extracted with each track labelled apart, before the equalizer moved, PREP's pieces were the two pair rows (14 fF), the load row (9 fF), its trunk (8 fF), the M9 rows (7 fF), the equalizer and pull-downs and the bleeder row.
