.subckt saarl_bias VDD VSS IBIAS PD EN PBIAS

* MIRROR REFERENCE
* IBIAS is the mirror's gate line for every slice. Two units take the 20 uA, so a tail of four
* units copies exactly 40 uA. The bench keeps feeding IBIAS in power-down, so the line stays at its
* operating point and the slices cut their own current with EN. Pulling it to VSS instead left
* 0.84 pF of tail gates for 20 uA to recharge after power-down, several wrong codes long.
xdiode1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1, 10 uA
xdiode2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1

* BLEEDER REFERENCE
* One reference sets PBIAS for the bleeders of all fifteen slices. It stays on in power-down, as the
* mirror does, because the line carries about 2 pF of bleeder gates and its diode alone would take
* tens of cycles to bring it back.
xref REFERENCE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1, 10 uA
xhold PBIAS VDD REFERENCE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B4, the series switch of each slice's former reference, held on, so PBIAS keeps its operating point
xpbias1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5, two bleeder units take the 10 uA
xpbias2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5

* POWER-DOWN
xinvp EN PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; B3, raises 15 pairs of switch gates (about 0.2 pF) within a few ns
xinvn EN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B3

* WAKE-UP CHARGE CANCELLATION
* With the tails cut, the preamplifier outputs rise to VDD and the bleeders' gate charge lifts PBIAS
* by about 0.1 V. The same charge pulls it down when EN rises, and the diode alone needs about 31 ns
* to make it up. The cancelling units switch the other way (source and drain at VDD while EN is high,
* at VSS in power-down), so their channel charge at the bleeders' own Vsg offsets it at every corner.
xkickp CANCEL PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 ; B5, switches the 0.9 pF of channel within about 1 ns, as fast as the outputs fall
xkickn CANCEL PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; B5
xcancel1 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6, 55 P5 units in all as 11 by 5 fingers, each unit about 0.85 mV at the fourth edge
xcancel2 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel3 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel4 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel5 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel6 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel7 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel8 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel9 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel10 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6
xcancel11 CANCEL PBIAS CANCEL VDD sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 ; B6

* WIRE LOADS
cwire_ibias IBIAS VSS 2f
cwire_en EN VSS 1f
cwire_cancel CANCEL VSS 2f
cwire_pbias PBIAS VSS 2f
.ends saarl_bias
