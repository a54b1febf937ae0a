Saarl latch alone: trip point of the latch at the preamplifier output's common mode
* One mismatch sample a run. A preamplifier with both inputs at vcm, loaded by a latch held in
* reset, gives the common mode from an operating point. The latch under test is then driven from
* a 50 ohm differential source at that common mode and clocked from a 50 ohm source. Each step of
* the search starts from an operating point in reset, CLK rises 0.2 ns into the run and OUTP is
* read 1.3 ns later. Nine steps over +-128 mV leave 0.5 mV of resolution.

.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_srlatch.spice

.param vcm=0.825

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD NBIAS 20u
vpd PD 0 0
xbias VDD 0 NBIAS PD EN PBIAS VCLAMP saarl_bias

* COMMON-MODE REFERENCE
vref ref_source 0 {vcm}
rrefp ref_source REFP 50
rrefn ref_source REFN 50
veq eq_source 0 0
req eq_source EQ 50
vhold hold_source 0 0
rhold hold_source HOLD 50
xpreamp VDD 0 REFP REFN NBIAS PBIAS EN EQ VCLAMP PREP PREN saarl_preamp
xload VDD 0 PREP PREN HOLD LOADP LOADN saarl_latch

* LATCH UNDER TEST
vlatchp latchp_source 0 dc 1
rlatchp latchp_source INP 50
vlatchn latchn_source 0 dc 1
rlatchn latchn_source INN 50
vclk clk_source 0 pwl(0 0 0.2n 0 {0.2n+tedge} {vdd})
rclk clk_source CLK 50
xlatch VDD 0 INP INN CLK OUTP OUTN saarl_latch
xsr VDD 0 OUTP OUTN Q saarl_srlatch

* LOADS
* The preamplifier outputs' wire in the slice, and the encoder inputs on the SR latch output.
cwire_inp INP 0 2f
cwire_inn INN 0 2f
cencoder Q 0 24f

.control
set num_threads=1
save v(VDD) v(OUTP) v(PREP) v(PREN)

* COMMON MODE
op
let common = (v(PREP)+v(PREN))/2
set common = $&common
destroy all

* BINARY SEARCH
* OUTP low after the edge means INP - INN was above the trip point.
let low = -0.128
let high = 0.128
repeat 9
  let middle = (low+high)/2
  let plus = $common + middle/2
  let minus = $common - middle/2
  alter vlatchp $&plus
  alter vlatchn $&minus
  tran 10p 1.6n
  meas tran supply find v(VDD) at=0.1n
  let half = supply/2
  meas tran out find v(OUTP) at=1.5n
  if out < half
    let high = middle
  else
    let low = middle
  end
  destroy all
end

* RESULTS
* A search that ends against a bound found no flip inside the range and prints nothing.
let common_v = $common
print common_v
if (low > -0.1279) & (high < 0.1279)
  let latch_offset_mv = 500*(low+high)
  print latch_offset_mv
end
.endc

.end
