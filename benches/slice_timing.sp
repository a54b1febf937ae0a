Saarl slice timing: decision, metastable level, equalizer and recovery of slices with inputs of their own
* Seven slices share the bias, clock and equalizing pulse, each with its own input and SR latch.
* Cycle 0 decides at the first rising edge and cycle 1 at the second, which is the one measured;
* the run ends 1 ns after the second falling edge of CLK, past that of CLKS at every corner.
*   plus, minus   2 mV of each sign against the tap
*   meta          input equal to the tap, with two SR latches wired crosswise so that both
*                 latch nodes see the same load and stay balanced through the falling edge
*   fullhigh      1.2 V in cycle 0, then the tap minus 2 mV from the falling CLK edge on
*   fulllow       0.8 V in cycle 0, then the tap plus 2 mV
*   altplus       the tap minus 2 mV in cycle 0, then the tap plus 2 mV from the falling CLK edge on
*   altminus      the tap plus 2 mV in cycle 0, then the tap minus 2 mV
* OUTP falls when INP is above INN, so the losing output is OUTP for a positive input.
* The clock driver makes CLKS and EQS, so each corner gets its own equalizing pulse width, and
* capacitors stand in for the other eight slices on those nets and on the bias lines. Times are
* taken from the CLK pin (after the 50 ohm source) at mid-supply, so they include the clock driver.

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
xbias VDD 0 NBIAS PD EN PBIAS VCLAMP saarl_bias
* The other eight slices' gates on the bias lines: six tail units a slice on NBIAS (cgg 10.2 fF
* each), ten bleeders a slice on PBIAS (cgg 10.8 fF each) and three clamp fingers a slice on VCLAMP
* (cgg 2.2 fF each), from the tt operating point of the schematic preamplifier.
cslices_nbias NBIAS 0 490f
cslices_pbias PBIAS 0 867f
cslices_vclamp VCLAMP 0 53f

* CLOCK DRIVER
* CLK rises at half a period and every period after; EQS starts at each falling edge.
vclk clk_source 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
rclk clk_source CLK 50
xclock VDD 0 CLK PD CLKS CLKR EQS saarl_clkdrv
* The other eight slices: 29.1 fF a slice on CLKS and 43.6 fF on EQS (charge over VDD of one
* extracted slice at tt, as in the clock driver check), and the spines of the converter's top level.
cslices_clk CLKS 0 233f
cslices_eq EQS 0 349f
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
rtapaltplus tap_source TAPALTPLUS 50
rtapaltminus tap_source TAPALTMINUS 50

* PLUS AND MINUS
vinplus inplus_source 0 {vcm+2m}
rinplus inplus_source INPLUS 50
xplus VDD 0 INPLUS TAPPLUS NBIAS PBIAS EN CLKS EQS VCLAMP OUTPPLUS OUTNPLUS saarl_slice
xsrplus VDD 0 OUTPPLUS OUTNPLUS QPLUS saarl_srlatch
vinminus inminus_source 0 {vcm-2m}
rinminus inminus_source INMINUS 50
xminus VDD 0 INMINUS TAPMINUS NBIAS PBIAS EN CLKS EQS VCLAMP OUTPMINUS OUTNMINUS saarl_slice
xsrminus VDD 0 OUTPMINUS OUTNMINUS QMINUS saarl_srlatch

* METASTABLE
vmeta meta_source 0 {vcm}
rinmeta meta_source INMETA 50
rtapmeta meta_source TAPMETA 50
xmeta VDD 0 INMETA TAPMETA NBIAS PBIAS EN CLKS EQS VCLAMP OUTPMETA OUTNMETA saarl_slice
xsrmeta1 VDD 0 OUTPMETA OUTNMETA QMETA1 saarl_srlatch
xsrmeta2 VDD 0 OUTNMETA OUTPMETA QMETA2 saarl_srlatch
.ic v(QMETA1)={vdd} v(xsrmeta1.QB)=0 v(QMETA2)={vdd} v(xsrmeta2.QB)=0

* RECOVERY FROM FULL SCALE
vinfullhigh infullhigh_source 0 pwl(0 1.2 {tstep} 1.2 {tstep+tedge} {vcm-2m})
rinfullhigh infullhigh_source INFULLHIGH 50
xfullhigh VDD 0 INFULLHIGH TAPFULLHIGH NBIAS PBIAS EN CLKS EQS VCLAMP OUTPFULLHIGH OUTNFULLHIGH saarl_slice
xsrfullhigh VDD 0 OUTPFULLHIGH OUTNFULLHIGH QFULLHIGH saarl_srlatch
vinfulllow infulllow_source 0 pwl(0 0.8 {tstep} 0.8 {tstep+tedge} {vcm+2m})
rinfulllow infulllow_source INFULLLOW 50
xfulllow VDD 0 INFULLLOW TAPFULLLOW NBIAS PBIAS EN CLKS EQS VCLAMP OUTPFULLLOW OUTNFULLLOW saarl_slice
xsrfulllow VDD 0 OUTPFULLLOW OUTNFULLLOW QFULLLOW saarl_srlatch

* ALTERNATING 2 MV
vinaltplus inaltplus_source 0 pwl(0 {vcm-2m} {tstep} {vcm-2m} {tstep+tedge} {vcm+2m})
rinaltplus inaltplus_source INALTPLUS 50
xaltplus VDD 0 INALTPLUS TAPALTPLUS NBIAS PBIAS EN CLKS EQS VCLAMP OUTPALTPLUS OUTNALTPLUS saarl_slice
xsraltplus VDD 0 OUTPALTPLUS OUTNALTPLUS QALTPLUS saarl_srlatch
vinaltminus inaltminus_source 0 pwl(0 {vcm+2m} {tstep} {vcm+2m} {tstep+tedge} {vcm-2m})
rinaltminus inaltminus_source INALTMINUS 50
xaltminus VDD 0 INALTMINUS TAPALTMINUS NBIAS PBIAS EN CLKS EQS VCLAMP OUTPALTMINUS OUTNALTMINUS saarl_slice
xsraltminus VDD 0 OUTPALTMINUS OUTNALTMINUS QALTMINUS saarl_srlatch

* THERMOMETER LOADS
* Each SR latch output drives the encoder: at most 17.7 fF of gate inputs (T13: a21oi_4, a21oi_2,
* o21bai_1 and o21a_1, from the typical Liberty) and 6 fF of wire.
cqqplus QPLUS 0 24f
cqqminus QMINUS 0 24f
cqqmeta1 QMETA1 0 24f
cqqmeta2 QMETA2 0 24f
cqqfullhigh QFULLHIGH 0 24f
cqqfulllow QFULLLOW 0 24f
cqqaltplus QALTPLUS 0 24f
cqqaltminus QALTMINUS 0 24f

.control
set num_threads=1
save v(VDD) v(CLK) v(CLKS) v(CLKR) v(EQS) v(OUTPPLUS) v(OUTNPLUS) v(OUTPMINUS) v(OUTNMINUS)
+ v(OUTPMETA) v(OUTNMETA) v(xmeta.xlatch.XP) v(xmeta.xlatch.XN)
+ v(OUTPFULLHIGH) v(OUTNFULLHIGH) v(OUTPFULLLOW) v(OUTNFULLLOW)
+ v(OUTPALTPLUS) v(OUTNALTPLUS) v(OUTPALTMINUS) v(OUTNALTMINUS)
+ v(xplus.PREP) v(xplus.PREN) v(xminus.PREP) v(xminus.PREN) v(xmeta.PREP) v(xmeta.PREN)
+ v(xfullhigh.PREP) v(xfullhigh.PREN) v(xfulllow.PREP) v(xfulllow.PREN)
+ v(xaltplus.PREP) v(xaltplus.PREN) v(xaltminus.PREP) v(xaltminus.PREN)
+ v(xfullhigh.xpreamp.TAIL) v(xfulllow.xpreamp.TAIL)
+ v(xplus.xlatch.XP) v(xminus.xlatch.XN) v(xfullhigh.xlatch.XP) v(xfulllow.xlatch.XN)
+ v(xaltplus.xlatch.XN) v(xaltminus.xlatch.XP)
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
meas tran pinfall0 when v(CLK)=half fall=1
meas tran pinrise1 when v(CLK)=half rise=2
let clk_to_clks_ns = 1e9*(rise1-pinrise1)
print clk_to_clks_ns

* REGISTER CLOCK SKEW
* CLKR may not lag CLKS, because the register's hold relies on the new decision coming later.
meas tran clkrrise1 when v(CLKR)=half rise=2
let clkr_lag_ns = 1e9*(clkrrise1-rise1)
print clkr_lag_ns

* EQUALIZING PULSE
* The pulse before cycle 1, at mid-supply, against the falling CLK pin edge and the next CLKS edge.
meas tran eqsrise when v(EQS)=half rise=1
meas tran eqsfall when v(EQS)=half fall=1
let eqs_width_ns = 1e9*(eqsfall-eqsrise)
let eqs_start_ns = 1e9*(eqsrise-pinfall0)
let eqs_to_clks_ns = 1e9*(rise1-eqsfall)
print eqs_width_ns eqs_start_ns eqs_to_clks_ns

* LATCH RESET
* The node that lost in cycle 0 must be within 50 mV of VDD before EQS ends, because its rise
* couples through M9 or M10 into the preamplifier output. The latest of the six slices counts.
let resetplus = -1
let resetminus = -1
let resethigh = -1
let resetlow = -1
let resetaltplus = -1
let resetaltminus = -1
let resetlevel = supply-0.05
meas tran resetplus when v(xplus.xlatch.XP)=resetlevel rise=1 from=$&fall0 to=$&rise1
meas tran resetminus when v(xminus.xlatch.XN)=resetlevel rise=1 from=$&fall0 to=$&rise1
meas tran resethigh when v(xfullhigh.xlatch.XP)=resetlevel rise=1 from=$&fall0 to=$&rise1
meas tran resetlow when v(xfulllow.xlatch.XN)=resetlevel rise=1 from=$&fall0 to=$&rise1
meas tran resetaltplus when v(xaltplus.xlatch.XN)=resetlevel rise=1 from=$&fall0 to=$&rise1
meas tran resetaltminus when v(xaltminus.xlatch.XP)=resetlevel rise=1 from=$&fall0 to=$&rise1
let resetheld = max(resetplus, resetminus)
let resetfull = max(resethigh, resetlow)
let resetalt = max(resetaltplus, resetaltminus)
let resetfirst = min(min(resetplus, resetminus), min(min(resethigh, resetlow), min(resetaltplus, resetaltminus)))
if resetfirst > 0
  let resetlast = max(resetheld, max(resetfull, resetalt))
  let latch_reset_ns = 1e9*(resetlast-pinfall0)
  let latch_reset_margin_ns = 1e9*(eqsfall-resetlast)
  print latch_reset_ns latch_reset_margin_ns
end

* COMMON MODE AT THE END OF EQS
* The balance is the metastable slice's preamplifier common mode at the operating point, where CLK
* is low, the latch is in reset and M9, M10 carry no current, as before every decision.
let cmmeta = (v(xmeta.PREP)+v(xmeta.PREN))/2
let cm_balance_v = cmmeta[0]
let cmplusw = (v(xplus.PREP)+v(xplus.PREN))/2
let cmminusw = (v(xminus.PREP)+v(xminus.PREN))/2
meas tran cmplus find cmplusw at=$&eqsfall
meas tran cmminus find cmminusw at=$&eqsfall
let cm_held_v = cmplus
if abs(cmminus-cm_balance_v) > abs(cmplus-cm_balance_v)
  let cm_held_v = cmminus
end
let cm_held_error_mv = 1000*(cm_held_v-cm_balance_v)
print cm_balance_v cm_held_v cm_held_error_mv

* OLD SIGN AT THE END OF EQS
* Preamplifier output difference in the sense of the cycle 0 input, so positive helps the old decision.
let diffplus = v(xplus.PREP)-v(xplus.PREN)
let diffminus = v(xminus.PREP)-v(xminus.PREN)
let diffhigh = v(xfullhigh.PREP)-v(xfullhigh.PREN)
let difflow = v(xfulllow.PREP)-v(xfulllow.PREN)
let diffaltplus = v(xaltplus.PREP)-v(xaltplus.PREN)
let diffaltminus = v(xaltminus.PREP)-v(xaltminus.PREN)
meas tran oldhigh find diffhigh at=$&eqsfall
meas tran oldlow find difflow at=$&eqsfall
meas tran oldaltplus find diffaltplus at=$&eqsfall
meas tran oldaltminus find diffaltminus at=$&eqsfall
let old_sign_full_mv = 1000*max(oldhigh, -oldlow)
let old_sign_alt_mv = 1000*max(-oldaltplus, oldaltminus)
print old_sign_full_mv old_sign_alt_mv

* PREAMPLIFIER OUTPUT AT THE DECISION
* Output difference in the sense of the cycle 1 input at the CLKS edge, the smaller of the two signs.
meas tran preplus find diffplus at=$&rise1
meas tran preminus find diffminus at=$&rise1
meas tran prealtplus find diffaltplus at=$&rise1
meas tran prealtminus find diffaltminus at=$&rise1
let preamp_held_mv = 1000*min(preplus, -preminus)
let preamp_alt_mv = 1000*min(prealtplus, -prealtminus)
print preamp_held_mv preamp_alt_mv

* DECISION TIME
* The loser must cross mid-supply and the winner must stay above it until the falling edge, and
* the alternating slices must have taken the other sign in cycle 0. A loser that never crosses
* keeps the value -1 and voids the figure.
let plusloser = -1
let minusloser = -1
let altplusloser = -1
let altminusloser = -1
let highloser = -1
let lowloser = -1
meas tran plusloser when v(OUTPPLUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran pluswinner min v(OUTNPLUS) from=$&rise1 to=$&fall1
meas tran minusloser when v(OUTNMINUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran minuswinner min v(OUTPMINUS) from=$&rise1 to=$&fall1
meas tran altplusfirst find v(OUTNALTPLUS) at=$&end0
meas tran altminusfirst find v(OUTPALTMINUS) at=$&end0
meas tran altplusloser when v(OUTPALTPLUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran altpluswinner min v(OUTNALTPLUS) from=$&rise1 to=$&fall1
meas tran altminusloser when v(OUTNALTMINUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran altminuswinner min v(OUTPALTMINUS) from=$&rise1 to=$&fall1
let heldmet = 0
let altmet = 0
if (plusloser > 0) & (minusloser > 0) & (pluswinner > half) & (minuswinner > half)
  let heldmet = 1
  let decision_held_ns = 1e9*(max(plusloser, minusloser)-pinrise1)
  print decision_held_ns
end
if (altplusloser > 0) & (altminusloser > 0) & (altpluswinner > half) & (altminuswinner > half) & (altplusfirst < half) & (altminusfirst < half)
  let altmet = 1
  let decision_alt_ns = 1e9*(max(altplusloser, altminusloser)-pinrise1)
  print decision_alt_ns
end
if heldmet & altmet
  let decision_time_ns = max(decision_held_ns, decision_alt_ns)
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
* Cycle 0 must give the full-scale sign, and cycle 1 the opposite 2 mV sign. The pair's
* drain-source voltage is taken on its lower drain at the CLKS edge.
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
let pairhighp = v(xfullhigh.PREP)-v(xfullhigh.xpreamp.TAIL)
let pairhighn = v(xfullhigh.PREN)-v(xfullhigh.xpreamp.TAIL)
let pairlowp = v(xfulllow.PREP)-v(xfulllow.xpreamp.TAIL)
let pairlown = v(xfulllow.PREN)-v(xfulllow.xpreamp.TAIL)
meas tran vdshighp find pairhighp at=$&rise1
meas tran vdshighn find pairhighn at=$&rise1
meas tran vdslowp find pairlowp at=$&rise1
meas tran vdslown find pairlown at=$&rise1
let pair_vds_v = min(min(vdshighp, vdshighn), min(vdslowp, vdslown))
print pair_vds_v
.endc

.end
