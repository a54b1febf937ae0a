Saarl decision time, metastable level and overdrive recovery of one slice
* Five slices share the bias, clock and equalizing pulse, each with its own input and SR latch.
* Cycle 0 decides at the first rising edge and cycle 1 at the second, which is the one measured;
* the run ends 1 ns after the second falling edge of CLK, past that of CLKS at every corner.
*   plus, minus   2 mV of each sign against the tap
*   meta          input equal to the tap, with two SR latches wired crosswise so that both
*                 latch nodes see the same load and stay balanced through the falling edge
*   fullhigh      1.2 V in cycle 0, then the tap minus 2 mV from the falling CLK edge on
*   fulllow       0.8 V in cycle 0, then the tap plus 2 mV
* OUTP falls when INP is above INN, so the losing output is OUTP for a positive input.
* The clock driver makes CLKS and EQS, so each corner gets its own equalizing pulse width, and
* capacitors stand in for the other ten slices on those nets. Times are taken from the CLK pin
* (after the 50 ohm source) at mid-supply, so they include the clock driver.

.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_slice.spice
.include ../cells/saarl_srlatch.spice
.include ../cells/saarl_clkdrv.spice

.param vcm=1.0
.param period={1/fclk}
.param tstep={period}

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD NBIAS 20u
vpd PD 0 0
xbias VDD 0 NBIAS PD EN PBIAS saarl_bias

* CLOCK DRIVER
* CLK rises at half a period and every period after; EQS starts at each falling edge.
vclk clk_source 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
rclk clk_source CLK 50
xclock VDD 0 CLK PD CLKS CLKR EQS saarl_clkdrv
* The other ten slices: 29.1 fF a slice on CLKS and 43.6 fF on EQS (charge over VDD of one
* extracted slice at tt, as in the clock driver check), and the spines of the converter's top level.
cslices_clk CLKS 0 291f
cslices_eq EQS 0 436f
cwire_clks CLKS 0 80f
cwire_eqs EQS 0 80f
* The output register's four clock pins.
xflop0 CLKR 0 VDD 0 0 VDD VDD FLOP0 sky130_fd_sc_hd__dfrtp_1
xflop1 CLKR 0 VDD 0 0 VDD VDD FLOP1 sky130_fd_sc_hd__dfrtp_1
xflop2 CLKR 0 VDD 0 0 VDD VDD FLOP2 sky130_fd_sc_hd__dfrtp_1
xflop3 CLKR 0 VDD 0 0 VDD VDD FLOP3 sky130_fd_sc_hd__dfrtp_1
cwire_clkr CLKR 0 20f

* TAP
vtap tap_source 0 {vcm}
rtapplus tap_source TAPPLUS 50
rtapminus tap_source TAPMINUS 50
rtapfullhigh tap_source TAPFULLHIGH 50
rtapfulllow tap_source TAPFULLLOW 50

* PLUS AND MINUS
vinplus inplus_source 0 {vcm+2m}
rinplus inplus_source INPLUS 50
xplus VDD 0 INPLUS TAPPLUS NBIAS PBIAS EN CLKS EQS OUTPPLUS OUTNPLUS saarl_slice
xsrplus VDD 0 OUTPPLUS OUTNPLUS QPLUS saarl_srlatch
vinminus inminus_source 0 {vcm-2m}
rinminus inminus_source INMINUS 50
xminus VDD 0 INMINUS TAPMINUS NBIAS PBIAS EN CLKS EQS OUTPMINUS OUTNMINUS saarl_slice
xsrminus VDD 0 OUTPMINUS OUTNMINUS QMINUS saarl_srlatch

* METASTABLE
vmeta meta_source 0 {vcm}
rinmeta meta_source INMETA 50
rtapmeta meta_source TAPMETA 50
xmeta VDD 0 INMETA TAPMETA NBIAS PBIAS EN CLKS EQS OUTPMETA OUTNMETA saarl_slice
xsrmeta1 VDD 0 OUTPMETA OUTNMETA QMETA1 saarl_srlatch
xsrmeta2 VDD 0 OUTNMETA OUTPMETA QMETA2 saarl_srlatch
.ic v(QMETA1)={vdd} v(xsrmeta1.QB)=0 v(QMETA2)={vdd} v(xsrmeta2.QB)=0

* RECOVERY FROM FULL SCALE
vinfullhigh infullhigh_source 0 pwl(0 1.2 {tstep} 1.2 {tstep+tedge} {vcm-2m})
rinfullhigh infullhigh_source INFULLHIGH 50
xfullhigh VDD 0 INFULLHIGH TAPFULLHIGH NBIAS PBIAS EN CLKS EQS OUTPFULLHIGH OUTNFULLHIGH saarl_slice
xsrfullhigh VDD 0 OUTPFULLHIGH OUTNFULLHIGH QFULLHIGH saarl_srlatch
vinfulllow infulllow_source 0 pwl(0 0.8 {tstep} 0.8 {tstep+tedge} {vcm+2m})
rinfulllow infulllow_source INFULLLOW 50
xfulllow VDD 0 INFULLLOW TAPFULLLOW NBIAS PBIAS EN CLKS EQS OUTPFULLLOW OUTNFULLLOW saarl_slice
xsrfulllow VDD 0 OUTPFULLLOW OUTNFULLLOW QFULLLOW saarl_srlatch

* THERMOMETER LOADS
* Each SR latch output drives the encoder: at most 17.7 fF of gate inputs (T13: a21oi_4, a21oi_2,
* o21bai_1 and o21a_1, from the typical Liberty) and 6 fF of wire.
cqqplus QPLUS 0 24f
cqqminus QMINUS 0 24f
cqqmeta1 QMETA1 0 24f
cqqmeta2 QMETA2 0 24f
cqqfullhigh QFULLHIGH 0 24f
cqqfulllow QFULLLOW 0 24f

.control
set num_threads=1
save v(VDD) v(CLK) v(CLKS) v(CLKR) v(EQS) v(OUTPPLUS) v(OUTNPLUS) v(OUTPMINUS) v(OUTNMINUS)
+ v(OUTPMETA) v(OUTNMETA) v(xmeta.xlatch.XP) v(xmeta.xlatch.XN)
+ v(OUTPFULLHIGH) v(OUTNFULLHIGH) v(OUTPFULLLOW) v(OUTNFULLLOW)
tran 5p 9n

* EDGES
meas tran supply find v(VDD) at=1n
let half = supply/2
meas tran rise0 when v(CLKS)=half rise=1
meas tran fall0 when v(CLKS)=half fall=1
meas tran rise1 when v(CLKS)=half rise=2
meas tran fall1 when v(CLKS)=half fall=2
let end0 = fall0-100p
let end1 = fall1-100p
meas tran pinrise1 when v(CLK)=half rise=2
let clk_to_clks_ns = 1e9*(rise1-pinrise1)
print clk_to_clks_ns

* REGISTER CLOCK SKEW
* CLKR may not lag CLKS, because the register's hold relies on the new decision coming later.
meas tran clkrrise1 when v(CLKR)=half rise=2
let clkr_lag_ns = 1e9*(clkrrise1-rise1)
print clkr_lag_ns

* EQUALIZING PULSE
* Width of the clock driver's pulse at mid-supply, at the falling edge before cycle 1.
meas tran eqsrise when v(EQS)=half rise=1
meas tran eqsfall when v(EQS)=half fall=1
let eqs_width_ns = 1e9*(eqsfall-eqsrise)
print eqs_width_ns

* DECISION TIME
* The loser must cross mid-supply and the winner must stay above it until the falling edge.
* A loser that never crosses keeps the value -1 and voids the figure.
let plusloser = -1
let minusloser = -1
let highloser = -1
let lowloser = -1
meas tran plusloser when v(OUTPPLUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran pluswinner min v(OUTNPLUS) from=$&rise1 to=$&fall1
meas tran minusloser when v(OUTNMINUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran minuswinner min v(OUTPMINUS) from=$&rise1 to=$&fall1
if (plusloser > 0) & (minusloser > 0) & (pluswinner > half) & (minuswinner > half)
  let decision_time_ns = 1e9*(max(plusloser, minusloser)-pinrise1)
  print decision_time_ns
end

* METASTABLE LEVEL
* Vm is the common level of the latch nodes when they start to part, or just before the
* falling edge if they never do.
let metadiff = abs(v(xmeta.xlatch.XP)-v(xmeta.xlatch.XN))
let metacommon = (v(xmeta.xlatch.XP)+v(xmeta.xlatch.XN))/2
meas tran metaend find metacommon at=$&end1
let metasplit = 0
meas tran metasplit when metadiff=0.02 rise=1 from=$&rise1 to=$&end1
let vm_v = metaend
if metasplit > 0
  meas tran metasplitlevel find metacommon at=$&metasplit
  let vm_v = metasplitlevel
end
let vm_margin_v = vm_v-half
print vm_v vm_margin_v

* RECOVERY
* Cycle 0 must give the full-scale sign, and cycle 1 the opposite 2 mV sign.
meas tran highfirst find v(OUTPFULLHIGH) at=$&end0
meas tran lowfirst find v(OUTNFULLLOW) at=$&end0
meas tran highloser when v(OUTNFULLHIGH)=half fall=1 from=$&rise1 to=$&fall1
meas tran highwinner min v(OUTPFULLHIGH) from=$&rise1 to=$&fall1
meas tran lowloser when v(OUTPFULLLOW)=half fall=1 from=$&rise1 to=$&fall1
meas tran lowwinner min v(OUTNFULLLOW) from=$&rise1 to=$&fall1
if (highloser > 0) & (lowloser > 0) & (highfirst < half) & (lowfirst < half) & (highwinner > half) & (lowwinner > half)
  let recovery_time_ns = 1e9*(max(highloser, lowloser)-pinrise1)
  print recovery_time_ns
end
.endc

.end
