.subckt saarl_clkdrv VDD VSS CLK PD CLKS CLKR EQS

* PD GATING
* A NAND gate does the gating, because the series PMOS of a NOR made CLKS rise about 0.2 ns
* later than it fell and took that from the evaluate phase.
xpdinv PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1 ; static
xgate CLK PDB VSS VSS VDD VDD CLKN sky130_fd_sc_hd__nand2_2 ; balanced rise and fall
xgateinv CLKN VSS VSS VDD VDD CLKG sky130_fd_sc_hd__clkinv_2 ; drives both clock buffers and the delay cell

* SLICE AND REGISTER CLOCKS
xslices CLKG VSS VSS VDD VDD CLKS sky130_fd_sc_hd__clkbuf_16 ; 15 latch tails and reset gates, 80 fF, and the spine
xregister CLKG VSS VSS VDD VDD CLKR sky130_fd_sc_hd__clkbuf_2 ; 4 flip-flop clock pins, leads CLKS at every corner

* EQUALIZING PULSE
* EQS is high from the falling edge of CLKG until the delay cell follows it. The width tracks
* gate delay, so it is widest at ss_cold and narrowest at the fast corners. PDB keeps a PD edge that
* lands while CLK is high from starting a pulse.
xdelay CLKG VSS VSS VDD VDD DELAYED sky130_fd_sc_hd__clkdlybuf4s50_1 ; sets the pulse width
xpulse CLKN DELAYED PDB VSS VSS VDD VDD EQSB sky130_fd_sc_hd__nand3_4 ; drives 56 um of gate in about 0.2 ns at ss_cold
* The last stage is our own inverter on pfet_01v8. The kit cells' PMOS are hvt: a clkinv_16 took
* 0.45 ns to lift EQS at ss_cold and topped out at 1.54 V, where the equalizer's NMOS half no longer
* conducted at the preamplifier's common mode and a full-scale input outlived the pulse.
xeqsp EQS EQSB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 ; 15 equalizers (204 fF) and the spine (80 fF) to the rail in about 0.2 ns at ss_cold
xeqsn EQS EQSB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 ; ends the pulse as fast as it starts

* WIRE LOADS
cwire_pdb PDB VSS 2f
cwire_clkn CLKN VSS 1f
cwire_clkg CLKG VSS 3f
cwire_delayed DELAYED VSS 1f
cwire_eqsb EQSB VSS 1f
.ends saarl_clkdrv
