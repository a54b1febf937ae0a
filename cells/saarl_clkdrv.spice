.subckt saarl_clkdrv VDD VSS CLK PD CLKS CLKR EQS
* Every device of the driver is our own and carries its junction areas, so that the benches time
* EQS as the chip will. The first cut's kit cells (inv_1, clkinv_2, clkdlybuf4s50_1, nand3_4), as
* laid out, made EQS 0.67 ns wide at tt and 1.19 ns at ss_cold and ended it only 0.22 ns before CLKS
* there, which cost the offset (design-failure note on the clock driver's kit cells).

* PD GATING
* The clock path is two stages of our own devices on pfet_01v8, because the kit cells' PMOS are hvt
* and took 0.45 ns from the CLK pin to CLKS at ss_hot, out of the decision time. CLK drives the
* NMOS next to the output, so the series node is already discharged when it rises.
xpdinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; static, switches only on PD edges
xpdinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xgatena CLKN CLK GATEMID VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.915 pd=19.74 ps=29.61 ; C1, series pair, 1.5 times wider when C3 doubled for the extracted slices' clock load
xgatenb GATEMID PDB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.915 pd=19.74 ps=29.61 ; C1
xgatepa CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.61 pd=13.74 ps=20.61 ; C2, falling CLK edge, sets the start of EQS, 1.5 times wider with C1
xgatepb CLKN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.61 pd=13.74 ps=20.61 ; C2
xgateinvp CLKG CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the delay chain only, small to load CLKN little
xgateinvn CLKG CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SLICE AND REGISTER CLOCKS
xslicesp CLKS CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=84.64 ps=105.8 ; C3, 15 latch tails, reset gates and their wiring (437 fF) and the spine (100 fF)
xslicesn CLKS CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.8 pd=36.64 ps=45.8 ; C3
* CLKR is sized to lead CLKS by a few ps at every corner, since the register's hold needs the
* new decision to come after its edge.
xregisterp CLKR CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=5.22 pd=25.74 ps=38.61 ; C4, 4 flip-flop clock pins and 20 fF of wire, 1.5 times C3's input stage to keep its lead
xregistern CLKR CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.305 as=2.61 pd=9.87 ps=19.74 ; C4

* EQUALIZING PULSE
* EQS is high from the rising edge of CLKN until the delay chain follows it: 0.61 ns wide at tt,
* 0.93 ns at ss_cold and 0.46 ns at ff_cold (slice timing bench). The pulse must outlast two
* things: the losing latch node's return to VDD through M15, M16, whose rise would couple the old
* sign into the preamplifier outputs after EQS (0.19 to 0.51 ns to spare), and the erasing of a
* full-scale input by the equalizer. Each delay PMOS at 0.15 um instead of 0.3 um ended EQS
* 0.12 ns sooner at ss_cold and left 41 mV of the old sign there after full scale. PDB keeps a PD
* edge that lands while CLK is high from starting a pulse.
xdelayap DELAYA CLKG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; C7, the slow PMOS rise sets most of the width
xdelayan DELAYA CLKG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; C7, long, a light load on CLKG
xdelaybp DELAYED DELAYA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C8
xdelaybn DELAYED DELAYA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; C8
* The pulse ends through a second slow PMOS rise, so it is longer where the PMOS half of the
* equalizer is weak.
xwidenp WIDEN DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; C5, long PMOS sets the added delay
xwidenn WIDEN DELAYED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; C5
xwidenbp DELAYED2 WIDEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C6, drives one NAND3 input
xwidenbn DELAYED2 WIDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; C6
* The pulse NAND3 starts EQS through its NMOS stack and ends it through one PMOS. Its NMOS are 8 um
* a device in 4 um fingers: at 4 um a device EQS started 0.07 ns later at tt, and at ss_cold the
* pulse lasted 0.74 ns and left 101 mV of the old sign after a full-scale input.
xpulsepa EQSB CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; C9, lifts the EQS stage's 56 um of gate
xpulsepb EQSB DELAYED2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; C9, ends the pulse
xpulsepc EQSB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; C9
xpulsena EQSB CLKN PULSEA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; C10, CLKN next to the output starts the pulse
xpulsenb PULSEA DELAYED2 PULSEB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; C10
xpulsenc PULSEB PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; C10
* The last stage is our own inverter on pfet_01v8. The kit cells' PMOS are hvt: a clkinv_16 took
* 0.45 ns to lift EQS at ss_cold and topped out at 1.54 V, where the equalizer's NMOS half no longer
* conducted at the preamplifier's common mode and a full-scale input outlived the pulse.
xeqsp EQS EQSB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 15 equalizers with their wiring (654 fF) and the spine (80 fF). A stronger stage ended the pulse sooner and lost the recovery case at ss_hot, because the slow edge is part of the pulse
xeqsn EQS EQSB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; ends the pulse as fast as it starts

* WIRE LOADS
cwire_pdb PDB VSS 2f
cwire_clkn CLKN VSS 4f
cwire_clkg CLKG VSS 1f
cwire_delaya DELAYA VSS 0.5f
cwire_gatemid GATEMID VSS 1f
cwire_delayed DELAYED VSS 1f
cwire_widen WIDEN VSS 0.5f
cwire_delayed2 DELAYED2 VSS 0.5f
cwire_eqsb EQSB VSS 1f
cwire_pulsea PULSEA VSS 0.5f
cwire_pulseb PULSEB VSS 0.5f
.ends saarl_clkdrv
