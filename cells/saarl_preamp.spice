.subckt saarl_preamp VDD VSS INP INN NBIAS PBIAS EN EQ VCLAMP OUTP OUTN

* TAIL
xtail1 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1, eight units copy 80 uA, 40 uA a side: at 30 uA the loads' and the latch's mismatch behind a gain of about 2 at the CLKS edge left 5.4 mV at tt
xtail2 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1
xtail3 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1
xtail4 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1
xtail5 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1
xtail6 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1
xtail7 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1
xtail8 MIRROR NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit B1

* POWER-DOWN SWITCHES
* NBIAS stays biased in power-down, so these cut the tail and the bleeder reference instead, and the
* first conversion after EN rises finds the mirror already settled.
xentail TAIL EN MIRROR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; P12, about 6 mV at 40 uA at ss_cold, out of the tail's margin

* INPUT PAIR
* OUTP is the drain of the INN side, so OUTP rises when INP is above INN.
xinp1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1, 20 um2 a side for 1.7 mV
xinp2 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1
xinp3 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1
xinp4 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1
xinn1 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1
xinn2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1
xinn3 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1
xinn4 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P1

* NEUTRALIZING DUMMIES
* Half the pair width from each input to the opposite output (Zheng and Fan, A novel method of
* optimizing latch comparators, Section 2.5), so a differential kick on the outputs cancels at the input.
* They are standard-threshold devices, because lvt dummies were partly inverted at the top tap at
* ss_cold and loaded the outputs with their channel. They are also of minimum length: only their overlap
* neutralizes, and at the top tap with a low common mode (sf, 1.62 V, -40 C: Vgs about 0.6 V after the
* pull-down) even these invert, and a channel of 0.5 um carried the common-mode climb of all fifteen
* slices onto VIN (3.9 mV at the CLK edge against 2.6 mV at 0.15 um).
xdump1 OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P2, half of P1, same overlap, 0.15 um for the least channel
xdump2 OUTP INP OUTP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P2
xdumn1 OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P2
xdumn2 OUTN INN OUTN VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; P2

* DIODE LOADS
* The slow PMOS of the kit's sf section needs the most Vsg (1.00 V at 0.18 um, -40 C, 1.62 V), which left
* the pair 69 mV at the top tap. At 0.16 um they take 49 mV less, enough for 0.11 V and 20 dB there;
* shorter loads cost M9 and M10 more width for the same current.
xdiodep1 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3, 0.16 um for 0.1 V on the pair at the top tap at sf cold
xdiodep2 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdiodep3 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdiodep4 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdiodep5 OUTP OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdioden1 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdioden2 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdioden3 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdioden4 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3
xdioden5 OUTN OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P3

* CROSS-COUPLED LOADS
* Three units against five diode units make k = 0.6 (Zheng and Fan, Section 2.4).
xcrossp1 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P4, T below 1 at ff_cold with 3 sigma
xcrossp2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P4
xcrossp3 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P4
xcrossn1 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P4
xcrossn2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P4
xcrossn3 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.16 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; P4

* BLEEDERS
* Each side takes 35 of its 40 uA from a long PMOS source, so the loads carry about 5 uA and
* their lower gm keeps the gain above 20 dB at every corner with k = 0.6. PBIAS comes from the one
* bleeder reference in the bias block, two of these units on 10 uA. Seven units of the reference's
* own size copy it at every corner: five wider units (2.8 um) took 1.31 times their old current at
* sf, 1.62 V, -40 C instead of 1.4, the loads' extra current pulled the balance 18 mV down, and the
* top-tap pair there, 0.11 V from its drain to its source, fell to 18.8 dB.
xbleedp1 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5, seven units, 35 uA a side, low gm keeps its offset share small
xbleedp2 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedp3 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedp4 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedp5 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedp6 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedp7 OUTP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn1 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn2 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn3 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn4 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn5 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn6 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5
xbleedn7 OUTN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P5

* EQUALIZER
* A full-scale input leaves one output near VDD and the common mode of both far above its
* balance, where neither half of the transmission gate conducts at ss_cold. The pull-downs bring
* the common mode back into the range of the NMOS half while the gate shorts the outputs. They
* stop when EQLATE falls, three gate delays after EQ, so that the common mode is back near its
* balance when the gate opens: load mismatch amplified by a low common mode tripled the offset of
* the slice, and a longer pull-down kicked the ladder taps. The first stage of that delay is a
* long PMOS, so the pull-downs run longest where the PMOS half is weak (slow PMOS, cold).
xeqn1 OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; P6, three fingers, 12 um in all, conduct at the balanced common mode of the cold corners
xeqn2 OUTN EQ OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; P6, drawn as one row PREP PREN PREP PREN, the same seen from either side
xeqn3 OUTP EQ OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; P6
xeqp1 OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; P7, three fingers, 24 um in all, conduct with an output near VDD and at the hot corners
xeqp2 OUTN EQB OUTP VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; P7
xeqp3 OUTP EQB OUTN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; P7
xdownp OUTP EQ DOWNP VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; P8, W/L 1.0 against the first cut's 1.7: the clamp leaves less to pull down; at 0.63 a 1.2 V input at a 1.0 V tap outlived the pulse at ss_cold
xdownn OUTN EQ DOWNN VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; P8
xstopp DOWNP EQLATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P10, ends the pull-down, wide so P8 sets the current
xstopn DOWNN EQLATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; P10
xeqinvp EQB EQ VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; P9, drives the 24 um of P7 gate, 3 um for the recovery case at ss_hot
xeqinvn EQB EQ VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; P9
xdelay1p EQDELAY EQB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; P11, the long PMOS makes the delay track the PMOS half
xdelay1n EQDELAY EQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xdelay2p EQLATE EQDELAY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xdelay2n EQLATE EQDELAY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
* OUTPUT CLAMP
* A steered slice's high output loses its load current and climbed towards VDD through the whole
* amplifying window. The fifteen slices share VIN, and that climb reached it through the pair's and
* the dummies' overlap, which add for a common-mode move: the pin sat 1.5 to 5 mV off its 50 ohm
* source when CLK rose. The clamp conducts from the high output to the low one and holds a full-scale
* high output 0.3 to 0.4 V above the balance (slice timing bench), so a steered slice settles early
* and its common mode stays near the balance. VCLAMP sits one subthreshold PMOS Vsg below a replica of the balance (bias
* block), which leaves about 12 nA through the clamp at the balance.
xclamp1 OUTP VCLAMP OUTN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; P13, three fingers, 12 um in all, an eighth of the replica diode
xclamp2 OUTN VCLAMP OUTP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; P13, drawn as one row PREP PREN PREP PREN, as the equalizer
xclamp3 OUTP VCLAMP OUTN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; P13
.ends saarl_preamp
