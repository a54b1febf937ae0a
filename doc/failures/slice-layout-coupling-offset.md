# Slice layout: wiring couplings as offset

## What failed

After the drain junctions of the latch nodes were equal, the drawn slice still decided the wrong sign at 2 mV at one or two corners (ff_hot, then ff_cold, then tt after a change that was meant to help). With every coupling capacitor of the extracted netlist replaced by capacitors to ground, it decided both signs at ff_cold, the corner where this was tried.

## Cause

The preamplifier outputs carried about 68 fF and the latch nodes about 42 fF of wiring. A few tenths of a femtofarad more coupling on one side of a pair to a net that moves near the decision gave a few millivolts of offset:

- EQDELAY and EQLATE stubs beside the equalizer stubs, PREN next to one and PREP next to the other (up to 1.1 fF of difference).
- The CLK trunk 0.8 um off the axis, and later the XP and XN tracks of the latch PMOS band on two levels with CLK adjacent to one of them (0.25 to 0.3 fF).
- The TAILL trunk beside the XN columns of the latch NMOS pair, and later TAILL trunks that ended between the XP and XN gate tracks of the pair (0.2 to 0.25 fF).
- Stubs of the upper net of a pair climbing two more channel levels than those of the lower net (0.5 fF to VDD on XN).
- The VDD rail above the load row on the PREP side only.

## Fix

Inverters next to an equalizer switch put their supply column on that side. CLK runs on the axis, TAILL and the nets of the equalizing pulse have a trunk on each side, the TAILL trunks run on past both gate tracks of the latch pair, and the latch PMOS band has VDD shields between XP, XN and CLK. The stubs of the lower net of each pair rise to the level of the upper one, and the rows with short gates have a VDD shield below as well as the rail above. The remaining differences are below 0.3 fF on the preamplifier outputs and 0.1 fF on the latch nodes, and the slice decides both signs of 2 mV at the five corners.

The same wiring nearly doubled the decision time against the schematic with its wire loads (1.39 ns at ss_hot, against 0.78 ns). On the devices frozen for layout, with a 60 uA tail and sixteen latch input units, the first cut decided in at most 1.14 ns, and 1.05 ns once its latch input rows were redrawn with fewer, wider fingers (design-failure note on the wiring load).
