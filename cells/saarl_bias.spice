.subckt saarl_bias VDD VSS IBIAS PD EN

* MIRROR REFERENCE
* IBIAS is the mirror's gate line for every slice. Two units take the 20 uA, so a tail of four
* units copies exactly 40 uA. The bench keeps feeding IBIAS in power-down, so the line stays at its
* operating point and the slices cut their own current with EN. Pulling it to VSS instead left
* 0.84 pF of tail gates for 20 uA to recharge after power-down, several wrong codes long.
xdiode1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1, 10 uA
xdiode2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1

* POWER-DOWN
xinvp EN PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; B3, raises 15 pairs of switch gates (about 0.2 pF) within a few ns
xinvn EN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B3

* WIRE LOADS
cwire_ibias IBIAS VSS 2f
cwire_en EN VSS 1f
.ends saarl_bias
