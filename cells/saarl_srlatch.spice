.subckt saarl_srlatch VDD VSS SN RN Q

* SET SIDE
xpset Q SN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up keeps the input threshold below mid-supply
xphold Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; matches xpset
xnset Q SN SETMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.15 pd=2.58 ps=1.3 ; stack strength sets the trip below Vm
xnhold SETMID QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.29 pd=1.3 ps=2.58 ; equal to xnset

* RESET SIDE
xpreset QB RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of the set side
xpkeep QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; mirror of the set side
xnreset QB RN RESETMID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.15 pd=2.58 ps=1.3 ; mirror of the set side
xnkeep RESETMID Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.15 as=0.29 pd=1.3 ps=2.58 ; mirror of the set side

* WIRE LOADS
cwire_q Q VSS 1f
cwire_qb QB VSS 1f
.ends saarl_srlatch
