saarl kickback: ladder taps disturbed by 15 clocked slices at one held input and by full-scale input steps

.include ../cells/saarl_ladder.spice
.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_slice.spice
.include ../cells/saarl_srlatch.spice
.include ../cells/saarl_clkdrv.spice

.param vdd=1.8 vrefp=1.2 vrefn=0.8 fclk=250e6 tedge=100e-12
.param vin=1.0125
.param period={1/fclk}

* The full-scale steps start from the bottom of the range, so only the run held below the first
* tap carries them, after its held section. The other runs stop after 4.5 periods to save CPU time,
* because the steps would repeat the same case in each of them.
.param steps={vin < vrefn+(vrefp-vrefn)/16 ? 1 : 0}
.param stop={steps ? 12*period : 4.5*period}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
* The reference source forces each ladder end through 10 ohm and senses it at the pin, so the
* string's 2 mA drops nothing at DC while the taps still see 10 ohm at the clock's frequencies.
* Each sense loop is an integrator with a unity-gain frequency near 150 kHz.
vrefp_target refp_target 0 {vrefp}
vrefn_target refn_target 0 {vrefn}
grefp_sense 0 refp_loop refp_target vrefp 1m
grefn_sense 0 refn_loop refn_target vrefn 1m
crefp_loop refp_loop 0 1n
crefn_loop refn_loop 0 1n
rrefp_loop refp_loop 0 1g
rrefn_loop refn_loop 0 1g
erefp refp_source 0 refp_loop 0 1
erefn refn_source 0 refn_loop 0 1
rrefp refp_source vrefp 10
rrefn refn_source vrefn 10
vbias_supply bias_supply 0 {vdd}
ibias bias_supply nbias 20u

* STIMULUS
* CLK is low for the first half cycle, so rising edges start at (n + 0.5) periods and falling
* edges at whole periods. The period, steps and stop nodes carry their values into the control section.
* VIN is held for 4.5 periods, goes to VREFN, and then steps to VREFP and back at the falling edges
* 5 and 7 and at the rising edges 8.5 and 10.5.
vin_source vin_source 0 pwl(0 {vin} {4.5*period} {vin} {4.5*period+tedge} {vrefn}
+ {5*period} {vrefn} {5*period+tedge} {vrefp} {7*period} {vrefp} {7*period+tedge} {vrefn}
+ {8.5*period} {vrefn} {8.5*period+tedge} {vrefp} {10.5*period} {vrefp} {10.5*period+tedge} {vrefn})
rin vin_source vin 50
vclk clk_source 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2-tedge} {period})
rclk clk_source clk 50
vpd pd_source 0 0
rpd pd_source pd 50
vperiod period 0 {period}
vsteps steps 0 {steps}
vstop stop 0 {stop}

* REFERENCE, BIAS AND CLOCKS
xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 saarl_ladder
xbias vdd 0 nbias pd en pbias vclamp saarl_bias
xclock vdd 0 clk pd clks clkr eqs saarl_clkdrv

* COMPARATOR SLICES AND SR LATCHES
xslice1 vdd 0 vin t1 nbias pbias en clks eqs vclamp outp1 outn1 saarl_slice
xsr1 vdd 0 outp1 outn1 q1 saarl_srlatch
xslice2 vdd 0 vin t2 nbias pbias en clks eqs vclamp outp2 outn2 saarl_slice
xsr2 vdd 0 outp2 outn2 q2 saarl_srlatch
xslice3 vdd 0 vin t3 nbias pbias en clks eqs vclamp outp3 outn3 saarl_slice
xsr3 vdd 0 outp3 outn3 q3 saarl_srlatch
xslice4 vdd 0 vin t4 nbias pbias en clks eqs vclamp outp4 outn4 saarl_slice
xsr4 vdd 0 outp4 outn4 q4 saarl_srlatch
xslice5 vdd 0 vin t5 nbias pbias en clks eqs vclamp outp5 outn5 saarl_slice
xsr5 vdd 0 outp5 outn5 q5 saarl_srlatch
xslice6 vdd 0 vin t6 nbias pbias en clks eqs vclamp outp6 outn6 saarl_slice
xsr6 vdd 0 outp6 outn6 q6 saarl_srlatch
xslice7 vdd 0 vin t7 nbias pbias en clks eqs vclamp outp7 outn7 saarl_slice
xsr7 vdd 0 outp7 outn7 q7 saarl_srlatch
xslice8 vdd 0 vin t8 nbias pbias en clks eqs vclamp outp8 outn8 saarl_slice
xsr8 vdd 0 outp8 outn8 q8 saarl_srlatch
xslice9 vdd 0 vin t9 nbias pbias en clks eqs vclamp outp9 outn9 saarl_slice
xsr9 vdd 0 outp9 outn9 q9 saarl_srlatch
xslice10 vdd 0 vin t10 nbias pbias en clks eqs vclamp outp10 outn10 saarl_slice
xsr10 vdd 0 outp10 outn10 q10 saarl_srlatch
xslice11 vdd 0 vin t11 nbias pbias en clks eqs vclamp outp11 outn11 saarl_slice
xsr11 vdd 0 outp11 outn11 q11 saarl_srlatch
xslice12 vdd 0 vin t12 nbias pbias en clks eqs vclamp outp12 outn12 saarl_slice
xsr12 vdd 0 outp12 outn12 q12 saarl_srlatch
xslice13 vdd 0 vin t13 nbias pbias en clks eqs vclamp outp13 outn13 saarl_slice
xsr13 vdd 0 outp13 outn13 q13 saarl_srlatch
xslice14 vdd 0 vin t14 nbias pbias en clks eqs vclamp outp14 outn14 saarl_slice
xsr14 vdd 0 outp14 outn14 q14 saarl_srlatch
xslice15 vdd 0 vin t15 nbias pbias en clks eqs vclamp outp15 outn15 saarl_slice
xsr15 vdd 0 outp15 outn15 q15 saarl_srlatch

* NEXT-STAGE LOADS
* Each thermometer bit drives at most 17.7 fF of encoder gate inputs (T13: a21oi_4, a21oi_2,
* o21bai_1 and o21a_1, from the typical Liberty) and 6 fF of wire; CLKR drives four flip-flop
* clock pins.
cencoder1 q1 0 24f
cencoder2 q2 0 24f
cencoder3 q3 0 24f
cencoder4 q4 0 24f
cencoder5 q5 0 24f
cencoder6 q6 0 24f
cencoder7 q7 0 24f
cencoder8 q8 0 24f
cencoder9 q9 0 24f
cencoder10 q10 0 24f
cencoder11 q11 0 24f
cencoder12 q12 0 24f
cencoder13 q13 0 24f
cencoder14 q14 0 24f
cencoder15 q15 0 24f
cregister clkr 0 8f

* WIRE LOADS
* The top level's estimates.
cwire_vin vin 0 60f
cwire_clks clks 0 80f
cwire_eqs eqs 0 80f
cwire_clkr clkr 0 20f
cwire_t1 t1 0 8f
cwire_t2 t2 0 8f
cwire_t3 t3 0 8f
cwire_t4 t4 0 8f
cwire_t5 t5 0 8f
cwire_t6 t6 0 8f
cwire_t7 t7 0 8f
cwire_t8 t8 0 8f
cwire_t9 t9 0 8f
cwire_t10 t10 0 8f
cwire_t11 t11 0 8f
cwire_t12 t12 0 8f
cwire_t13 t13 0 8f
cwire_t14 t14 0 8f
cwire_t15 t15 0 8f
cwire_q1 q1 0 6f
cwire_q2 q2 0 6f
cwire_q3 q3 0 6f
cwire_q4 q4 0 6f
cwire_q5 q5 0 6f
cwire_q6 q6 0 6f
cwire_q7 q7 0 6f
cwire_q8 q8 0 6f
cwire_q9 q9 0 6f
cwire_q10 q10 0 6f
cwire_q11 q11 0 6f
cwire_q12 q12 0 6f
cwire_q13 q13 0 6f
cwire_q14 q14 0 6f
cwire_q15 q15 0 6f

* The print step also caps the internal step. At 50 ps the peaks read 3% low.
.tran 25p {stop}
.save v(period) v(steps) v(stop) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)

.control
set num_threads=1
run
let period = v(period)[0]
let steps = v(steps)[0]
let stop = v(stop)[0]

* TAP DISTURBANCE
* Every edge from the third cycle on is taken, the steps included. Each tap is compared with its
* own value at the start of the edge, over the half cycle that follows.
let worst = 0
foreach tap t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
  let edge = 2.5*period
  while edge < stop - 0.4*period
    let finish = edge + period/2
    meas tran before find v($tap) at=$&edge
    meas tran highest max v($tap) from=$&edge to=$&finish
    meas tran lowest min v($tap) from=$&edge to=$&finish
    if highest - before > worst
      let worst = highest - before
    end
    if before - lowest > worst
      let worst = before - lowest
    end
    let edge = edge + period/2
  end
end
let kickback_mv = worst*1000
print kickback_mv

* TAP SETTLING
* Each tap at the first rising edge after each step, against its operating point at the start of
* the run. No DC current flows into a tap, so the operating point is the value that the tap
* settles to at any input.
if steps > 0.5
  let worst = 0
  foreach tap t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
    meas tran settled find v($tap) at=0
    foreach sample 5.5 7.5 9.5 11.5
      let moment = $sample*period
      meas tran sampled find v($tap) at=$&moment
      if abs(sampled - settled) > worst
        let worst = abs(sampled - settled)
      end
    end
  end
  let tap_settling_mv = worst*1000
  print tap_settling_mv
end
.endc
.end
