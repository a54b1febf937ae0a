.subckt saarl_clkdrv VDD VSS CLK PD CLKS CLKR EQS
* Four stages are kit cells (inv_1, clkinv_2, clkdlybuf4s50_1, nand3_4). They are simulated as the
* kit lays them out, from the saarl_kc_ subcircuits at the end of this file, because the kit's plain
* netlists carry no junction areas and no wiring and time EQS a quarter narrower than the chip.

* PD GATING
* The clock path is two stages of our own devices on pfet_01v8, because the kit cells' PMOS are hvt
* and took 0.45 ns from the CLK pin to CLKS at ss_hot, out of the decision time. CLK drives the
* NMOS next to the output, so the series node is already discharged when it rises.
xpdinv PD VSS VSS VDD VDD PDB saarl_kc_inv_1 ; static
xgatena CLKN CLK GATEMID VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.915 pd=19.74 ps=29.61 ; C1, series pair, 1.5 times wider when C3 doubled for the extracted slices' clock load
xgatenb GATEMID PDB VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.915 pd=19.74 ps=29.61 ; C1
xgatepa CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.61 pd=13.74 ps=20.61 ; C2, falling CLK edge, sets the start of EQS, 1.5 times wider with C1
xgatepb CLKN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=6 ad=1.74 as=2.61 pd=13.74 ps=20.61 ; C2
xgateinv CLKN VSS VSS VDD VDD CLKG saarl_kc_clkinv_2 ; drives the delay cell only

* SLICE AND REGISTER CLOCKS
xslicesp CLKS CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=14.5 pd=84.64 ps=105.8 ; C3, 15 latch tails, reset gates and their wiring (437 fF) and the spine (100 fF)
xslicesn CLKS CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.8 pd=36.64 ps=45.8 ; C3
* CLKR is sized to lead CLKS by a few ps at every corner, since the register's hold needs the
* new decision to come after its edge.
xregisterp CLKR CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=5.22 pd=25.74 ps=38.61 ; C4, 4 flip-flop clock pins and 20 fF of wire, 1.5 times C3's input stage to keep its lead
xregistern CLKR CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.305 as=2.61 pd=9.87 ps=19.74 ; C4

* EQUALIZING PULSE
* EQS is high from the falling edge of CLKG until the delay follows it. The width tracks
* gate delay, so it is widest at ss_cold and narrowest at the fast corners. PDB keeps a PD edge that
* lands while CLK is high from starting a pulse.
xdelay CLKG VSS VSS VDD VDD DELAYED saarl_kc_clkdlybuf4s50_1 ; sets most of the pulse width
* The pulse ends through a slow PMOS rise, so it is longer where the PMOS half of the equalizer is
* weak. At fs, -40 C and 1.62 V the kit delay alone gave 0.43 ns and left the old sign on the
* preamplifier outputs after a full-scale input.
xwidenp WIDEN DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; C5, long PMOS sets the added delay
xwidenn WIDEN DELAYED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; C5
xwidenbp DELAYED2 WIDEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; C6, drives one NAND3 input
xwidenbn DELAYED2 WIDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; C6
xpulse CLKN DELAYED2 PDB VSS VSS VDD VDD EQSB saarl_kc_nand3_4 ; drives 56 um of gate in about 0.2 ns at ss_cold
* The last stage is our own inverter on pfet_01v8. The kit cells' PMOS are hvt: a clkinv_16 took
* 0.45 ns to lift EQS at ss_cold and topped out at 1.54 V, where the equalizer's NMOS half no longer
* conducted at the preamplifier's common mode and a full-scale input outlived the pulse.
xeqsp EQS EQSB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 15 equalizers with their wiring (654 fF) and the spine (80 fF). A stronger stage ended the pulse sooner and lost the recovery case at ss_hot, because the slow edge is part of the pulse
xeqsn EQS EQSB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; ends the pulse as fast as it starts

* WIRE LOADS
cwire_pdb PDB VSS 2f
cwire_clkn CLKN VSS 4f
cwire_clkg CLKG VSS 1f
cwire_gatemid GATEMID VSS 1f
cwire_delayed DELAYED VSS 1f
cwire_widen WIDEN VSS 0.5f
cwire_delayed2 DELAYED2 VSS 0.5f
cwire_eqsb EQSB VSS 1f
.ends saarl_clkdrv

* KIT CELLS AS LAID OUT
* Each subcircuit is the kit cell of the same name in sky130_fd_sc_hd: its devices with the sizes and
* threshold flavours of the kit's netlist, their drain and source areas and perimeters as Magic
* extracts the kit's layout of the cell, and that extraction's wire capacitance lumped to VGND for
* each net (kept between two signal nets where it is over 0.03 fF). The ports are the kit's.

.subckt saarl_kc_inv_1 A VGND VNB VPB VPWR Y
xn Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 pd=1.82 as=0.169 ps=1.82
xp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 pd=2.52 as=0.26 ps=2.52
ca A VGND 0.27f
cy Y VGND 0.34f
cay A Y 0.05f
.ends saarl_kc_inv_1

.subckt saarl_kc_clkinv_2 A VGND VNB VPB VPWR Y
xn0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 pd=0.7 as=0.1113 ps=1.37
xn1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1092 pd=1.36 as=0.0588 ps=0.7
xp0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.14 pd=1.28 as=0.14 ps=1.28
xp1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.14 pd=1.28 as=0.265 ps=2.53
xp2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.265 pd=2.53 as=0.14 ps=1.28
ca A VGND 0.54f
cy Y VGND 0.55f
cay A Y 0.24f
.ends saarl_kc_clkinv_2

.subckt saarl_kc_clkdlybuf4s50_1 A VGND VNB VPB VPWR X
* input inverter, two 0.5 um inverters that set the delay, output inverter
xn1 a_27_47 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 pd=1.38 as=0.10435 ps=1.01
xp1 a_27_47 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.27 pd=2.54 as=0.1701 ps=1.36
xn2 a_283_47 a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.169 pd=1.82 as=0.10435 ps=1.01
xp2 a_283_47 a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.5 ad=0.2173 pd=2.17 as=0.1701 ps=1.36
xn3 a_390_47 a_283_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.5 ad=0.17225 pd=1.83 as=0.097 ps=0.975
xp3 a_390_47 a_283_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.5 ad=0.2173 pd=2.17 as=0.15575 ps=1.325
xn4 X a_390_47 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1491 pd=1.55 as=0.097 ps=0.975
xp4 X a_390_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.355 pd=2.71 as=0.15575 ps=1.325
ca A VGND 0.20f
c27 a_27_47 VGND 0.67f
c283 a_283_47 VGND 0.51f
c390 a_390_47 VGND 0.40f
cx X VGND 0.31f
ca27 A a_27_47 0.18f
c27_283 a_27_47 a_283_47 0.15f
c283_390 a_283_47 a_390_47 0.35f
c390x a_390_47 X 0.07f
.ends saarl_kc_clkdlybuf4s50_1

.subckt saarl_kc_nand3_4 A B C VGND VNB VPB VPWR Y
* twelve PMOS to Y, and four fingers of each NMOS in the stack Y - A - a_445_47 - B - a_27_47 - C - VGND
xpa0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.27 ps=2.54
xpa1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpa2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpa3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.26 ps=2.52
xpb0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpb1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.26 ps=2.52
xpb2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpb3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpc0 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpc1 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpc2 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.135 ps=1.27
xpc3 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.135 pd=1.27 as=0.26 ps=2.52
xna0 Y A a_445_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xna1 Y A a_445_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82
xna2 Y A a_445_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.1755 ps=1.84
xna3 Y A a_445_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnb0 a_445_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnb1 a_445_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82
xnb2 a_445_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnb3 a_445_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnc0 a_27_47 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnc1 a_27_47 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnc2 a_27_47 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.08775 ps=0.92
xnc3 a_27_47 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.08775 pd=0.92 as=0.169 ps=1.82
ca A VGND 0.55f
cb B VGND 0.47f
cc C VGND 0.59f
cy Y VGND 1.37f
c27 a_27_47 VGND 0.33f
c445 a_445_47 VGND 0.46f
cay A Y 0.37f
cby B Y 0.21f
ccy C Y 0.18f
cb27 B a_27_47 0.17f
cc27 C a_27_47 0.20f
cbc B C 0.06f
ca445 A a_445_47 0.05f
cy445 Y a_445_47 0.16f
c27_445 a_27_47 a_445_47 0.14f
.ends saarl_kc_nand3_4
