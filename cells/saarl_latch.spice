.subckt saarl_latch VDD VSS INP INN CLK OUTP OUTN

* FOLDED INPUT M9 M10
* Minimum length, so the gate voltage sets a copy of the load current, raised by the lower |Vthp| of
* the device shorter than the loads. Their share of the latch current sets how much of the M13, M14
* mismatch reaches the input: 24 units at 0.18 um about halved it against 12, and 16 units at 0.15 um
* with the 30 uA pair halved it again. The loads at 0.16 um took back most of the short-device gain
* (1.6 to 1.9 times less current at the first cut's width), so the fingers went from 0.8 to 2.1 um.
* At 1.4 um the bottom-tap offset sigma rose to 5.8 to 8.1 mV on the extracted slice; 2.1 um brought
* it under 5 mV at every corner at the cost of about 65 ps at ss_hot (sizing bench, m9_change_pct).
* A higher INP starves XP, so OUTP falls when INP is above INN.
xm9_1 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1, two 2.1 um fingers, sixteen units
xm9_2 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_3 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_4 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_5 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_6 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_7 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_8 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_9 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_10 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_11 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_12 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_13 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_14 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_15 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm9_16 XP INP VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_1 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_2 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_3 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_4 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_5 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_6 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_7 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_8 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_9 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_10 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_11 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_12 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_13 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_14 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_15 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1
xm10_16 XN INN VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 ; L1

* CROSS-COUPLED INVERTERS M11 TO M14
xm11 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L2, minimum length for the lowest |Vthp|
xm12 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L2
xm13 XP XN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; L3, lvt keeps the overdrive positive, 10/0.5 um: the 12/0.6 um pair took 0.1 ns more at ss_hot with 1.4 um M9 fingers
xm14 XN XP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; L3

* KEEPERS
* With |Vthp| near 0.86 V at ss_cold (device table), M11 and M12 are off at any level above mid-supply, so
* these sources hold the metastable level Vm above it. Their current falls at the hot and
* rises at the high-supply corners, against the drift of the NMOS side. Each is turned off by an
* inverter of its own node once that side has lost, so no current flows after the decision. The
* inverter switches 0.13 to 0.15 V under the buffer (0.63 V at ss_cold), well under Vm, because a
* gate from the mid-supply buffer weakened the keepers at Vm and let the level collapse at ff_cold.
* Keepers of 5 um held Vm 0.1 V up at ff_cold but cost 0.09 ns at ss_hot on the extracted slice,
* where the decision is tightest, so they stay at 3.5 um and Vm sits about 0.07 V up at ff_cold.
xkeepp XP KP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; L4, no current in reset because XP sits at VDD
xkeepn XN KN VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; L4
xkeepoffp KP XP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L9, weak pull-up for a low threshold
xkeepoffn KP XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L9, lvt keeps the threshold low at ss_cold
xkeepoffpn KN XN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L9
xkeepoffnn KN XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L9

* RESET AND TAIL
* The losing node must be back at VDD before EQ ends, because its rise couples through M9 or
* M10 into the preamplifier output and would leave the old sign there. M15, M16 are two 3 um fingers
* on a shared drain. At 3 um the node came back 0.93 ns after the falling CLK pin edge at tt and
* 1.33 ns at ss_cold, so EQS had to last until then and ended only 0.22 ns before CLKS at ss_cold;
* at 6 um it is back 0.66 and 0.91 ns after the edge, and EQS can end 0.74 ns before CLKS there.
xm15 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; L5, restores the losing node within the EQ pulse
xm16 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 ; L5
* M17 is three single-finger devices: the kit's nfet_01v8 model fails its parameter check (u0 not
* positive) for w=6 nf=3 at l=0.15, so one three-finger instance did not simulate.
xm17_1 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L6, 6 um in all for a fast common-mode fall of the drawn latch nodes
xm17_2 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L6
xm17_3 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L6

* OUTPUT BUFFERS
* The SR latch loads its two inputs unequally according to its state, which shifted the trip
* point by 17 mV at the latch nodes. Equal inverters isolate it. The first switches near
* mid-supply, under Vm, so an undecided latch leaves both outputs high.
xb1p YP XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L7, threshold near mid-supply, under Vm, wide for the 7 fF of drawn wiring on YP
xb1n YP XP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L7
xb1pn YN XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; L7
xb1nn YN XN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; L7
xb2p OUTP YP VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; L8, drives one SR latch input
xb2n OUTP YP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L8
xb2pn OUTN YN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; L8
xb2nn OUTN YN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; L8
.ends saarl_latch
