saarl converter: 128-cycle ramp, power-down and wake-up

.include ../cells/saarl_ladder.spice
.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_slice.spice
.include ../cells/saarl_srlatch.spice
.include ../cells/saarl_clkdrv.spice
.include ../build/encoder/saarl_encoder.spice
.include ../cells/saarl_adc.spice

.param vdd=1.8 vrefp=1.2 vrefn=0.8 fclk=250e6 tedge=100e-12
.param period={1/fclk}
* Cycle counts: reset, ramp, reference, power-down, wake-up. saarl/converter.py reads the same sections.
.param reset_cycles=2 ramp_cycles=128 hold_cycles=8 pd_cycles=8 wake_cycles=12
.param ramp_start={reset_cycles*period}
.param ramp_end={(reset_cycles+ramp_cycles)*period}
.param pd_start={(reset_cycles+ramp_cycles+hold_cycles)*period}
.param pd_end={(reset_cycles+ramp_cycles+hold_cycles+pd_cycles)*period}
.param stop={(reset_cycles+ramp_cycles+hold_cycles+pd_cycles+wake_cycles)*period}

* SUPPLIES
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
ibias bias_supply ibias 20u

* STIMULUS
* Every signal comes through 50 ohm with tedge edges. The ramp runs 0.79 V to 1.21 V and
* then holds mid-code 8 (1.0125 V) for the reference, power-down and wake-up sections.
vin_source vin_source 0 pwl(0 0.79 {ramp_start} 0.79 {ramp_end} 1.21 {ramp_end+tedge} 1.0125 {stop} 1.0125)
rin vin_source vin 50
vclk clk_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 0 {pd_start} 0 {pd_start+tedge} {vdd} {pd_end} {vdd} {pd_end+tedge} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {ramp_start-period/4} 0 {ramp_start-period/4+tedge} {vdd})
rrst rst_source rst_n 50

* CONVERTER
xadc vdd 0 vin vrefp vrefn ibias clk pd rst_n d0 d1 d2 d3 saarl_adc

* OUTPUT LOAD
* Each code bit drives about 10 fF of routing and the next stage's input.
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f

* KLU and a 100 ps step ceiling cut the run from about 45 to 8 CPU-minutes at tt. Edges are
* still resolved, because the truncation-error control shortens the step around them.
.option klu
.tran 100p {stop}
.save v(clk) v(pd) v(rst_n) v(vin) v(d0) v(d1) v(d2) v(d3) v(vdd) i(vdd) v(xadc.PBIAS)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let clk = v(clk)
let pd = v(pd)
let rst_n = v(rst_n)
let vin = v(vin)
let d0 = v(d0)
let d1 = v(d1)
let d2 = v(d2)
let d3 = v(d3)
let ivdd = -i(vdd)
let vdd = v(vdd)
let pbias = v(xadc.PBIAS)
wrdata converter.dat clk pd rst_n vin d0 d1 d2 d3 ivdd vdd pbias
.endc
.end
