.subckt saarl_bias VDD VSS IBIAS PD NBIAS

* MIRROR REFERENCE
* Two units take the 20 uA from IBIAS, so a tail of four units copies exactly 40 uA.
xdiode1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1, 10 uA, small gate area so NBIAS charges fast after power-down
xdiode2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; unit B1

* POWER-DOWN
xpass IBIAS PDB NBIAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B2, isolates NBIAS in power-down, carries no DC current
xoff NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B2, holds every tail off
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; B3, static inverter
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; B3

* WIRE LOADS
cwire_ibias IBIAS VSS 2f
cwire_pdb PDB VSS 1f
.ends saarl_bias
