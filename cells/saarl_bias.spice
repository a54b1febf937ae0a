.subckt saarl_bias VDD VSS IBIAS PD EN PBIAS VCLAMP

* MIRROR REFERENCE
* IBIAS is the mirror's gate line for every slice. Two units take the 20 uA, so a tail of eight
* units copies exactly 80 uA. The unit is 8/1 um: at 4/0.5 um a bottom-tap tail, with 0.25 V across
* it, lost 7% of its current to channel-length modulation, and the two small references' mismatch,
* shared by every slice, moved the bleeders against the tails, so that one sample in 30 left the
* bottom-tap loads without current at tt. The bench keeps feeding IBIAS in power-down, so the line stays at its
* operating point and the slices cut their own current with EN. Pulling it to VSS instead left
* 0.84 pF of tail gates for 20 uA to recharge after power-down, several wrong codes long.
xdiode1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1, 10 uA
xdiode2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1

* BLEEDER REFERENCE
* One reference sets PBIAS for the bleeders of all fifteen slices. It stays on in power-down, as the
* mirror does, because the line carries about 2 pF of bleeder gates and its diode alone would take
* tens of cycles to bring it back.
xref REFERENCE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1, 10 uA
xhold PBIAS VDD REFERENCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B4, the series switch of each slice's former reference, held on, so PBIAS keeps its operating point
xpbias1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5, two bleeder units take the 10 uA
xpbias2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5

* CLAMP LINE
* VCLAMP is the gate of every slice's output clamp. Sixteen load units on one B1 unit carry the
* slice loads' current density at the balance (five diode and three cross-coupled units a side on
* 5 uA), so BALANCE sits at the preamplifier outputs' common mode. A PMOS diode in the same well as
* the clamps, on about 0.1 uA, sets VCLAMP below it, so a clamp of an eighth of its width carries
* about 12 nA at the balance and holds a full-scale high output 0.3 to 0.4 V above it. At ss, -40 C
* the diode cannot conduct below the balance and VCLAMP rests near VSS, where the clamp still holds
* that output 0.38 V above the balance. The line stays on in power-down with the mirror; two MIM units
* hold it against the clamps' gate charge.
xbal1 BALANCE BALANCE VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.16 nf=8 ad=0.928 as=1.16 pd=5.52 ps=6.9 ; P3 units, eight fingers
xbal2 BALANCE BALANCE VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.16 nf=8 ad=0.928 as=1.16 pd=5.52 ps=6.9 ; P3 units, sixteen in all
xbalsink BALANCE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1, 10 uA
xclampd VCLAMP VCLAMP BALANCE VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9 ; B7, eight 12 um fingers, eight times the three clamp fingers of a slice
xclampsink VCLAMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; B8, about 0.1 uA, W/L a 95th of B1
xcclamp1 VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; ladder's MIM unit, about 1 pF
xcclamp2 VCLAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* POWER-DOWN
xinvp EN PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; B3, raises 15 pairs of switch gates (about 0.2 pF) within a few ns
xinvn EN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B3

* WAKE-UP CHARGE CANCELLATION
* With the tails cut, the preamplifier outputs rise to VDD and the bleeders' gate charge lifts PBIAS
* by about 0.1 V. The same charge pulls it down when EN rises, and the diode alone needs about 31 ns
* to make it up. The cancelling units switch the other way (source and drain at VDD while EN is high,
* at VSS in power-down), so their channel charge at the bleeders' own Vsg offsets it at every corner.
xkickp CANCEL PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; B5, switches the 1.3 pF of channel within about 1 ns, as fast as the outputs fall
xkickn CANCEL PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; B5
xcancel1 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6, 77 P5 units in all as 11 by 7 fingers, seven for each five when the bleeders went from five units to seven
xcancel2 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel3 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel4 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel5 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel6 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel7 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel8 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel9 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel10 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6
xcancel11 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; B6

* WIRE LOADS
cwire_ibias IBIAS VSS 2f
cwire_en EN VSS 1f
cwire_cancel CANCEL VSS 2f
cwire_pbias PBIAS VSS 2f
cwire_balance BALANCE VSS 1f
cwire_vclamp VCLAMP VSS 2f
.ends saarl_bias
