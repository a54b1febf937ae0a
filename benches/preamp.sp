Saarl preamplifier gain, loop gain of the cross-coupled load and hysteresis
* The preamplifier drives a latch held in reset, its real load. The input moves against a tap
* held at vcm.
*   gain_db     slope of OUTP - OUTN against INP - INN where the outputs balance, from a DC sweep
*   loop_gain   T = (Gcm - Gdm)/(Gcm + Gdm) from two DC current injections at the balanced
*               input, with Gdm = gm_d - gm_c + gds and Gcm = gm_d + gm_c + gds a side. The tail
*               removes the pair's gds from Gcm, which makes T read about 0.03 low.
*   triangle    +-10 mV around the balance in 2 us each way, written out for saarl.trip, which
*               prints hysteresis_mv (up trip minus down trip).

.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice

.param vcm=1.0

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD NBIAS 20u
vpd PD 0 0
xbias VDD 0 NBIAS PD EN PBIAS saarl_bias

* INPUTS
vin in_source 0 dc {vcm} pwl(0 {vcm-10m} 2u {vcm+10m} 4u {vcm-10m})
rin in_source INP 50
vtap tap_source 0 {vcm}
rtap tap_source INN 50

* PREAMPLIFIER AND LATCH LOAD
* CLK and EQ are held low, so the latch sits in reset and the equalizer is open.
vclk clk_source 0 0
rclk clk_source CLK 50
veq eq_source 0 0
req eq_source EQ 50
xpreamp VDD 0 INP INN NBIAS PBIAS EN EQ PREP PREN saarl_preamp
xlatch VDD 0 PREP PREN CLK OUTP OUTN saarl_latch

* WIRE LOADS
* The preamplifier stays a schematic here, so its outputs carry the wiring that extraction of the
* drawn slice finds on them.
cwire_prep PREP 0 30f
cwire_pren PREN 0 30f

* CURRENT INJECTION
iinjp 0 PREP dc 0
iinjn 0 PREN dc 0

.control
set num_threads=1
save v(INP) v(INN) v(PREP) v(PREN) v(tap_source)

* GAIN
op
let tap = v(tap_source)
let low = tap-10m
let high = tap+10m
dc vin $&low $&high 20u
let vout = v(PREP)-v(PREN)
let vdiff = v(INP)-v(INN)
let slope = deriv(vout)/deriv(vdiff)
meas dc balance when vout=0 cross=1
meas dc slopebalance find slope at=$&balance
let gain_db = 20*log10(slopebalance)
print gain_db

* LOOP GAIN
* 100 nA moves the outputs by a few mV, well inside the linear range.
* Each op makes a new plot, so results are carried over in shell variables.
alter vin $&balance
op
let vpdiff = v(PREP)-v(PREN)
let vpsum = v(PREP)+v(PREN)
set basediff = $&vpdiff
set basesum = $&vpsum
alter iinjp 100n
alter iinjn -100n
op
let gdm = 200e-9/(v(PREP)-v(PREN)-$basediff)
set gdm = $&gdm
alter iinjn 100n
op
let gcm = 200e-9/(v(PREP)+v(PREN)-$basesum)
let loop_gain = (gcm-$gdm)/(gcm+$gdm)
print loop_gain
alter iinjp 0
alter iinjn 0

* HYSTERESIS
tran 2n 4u
set wr_singlescale
set wr_vecnames
let vdiff = v(INP)-v(INN)
let vout = v(PREP)-v(PREN)
wrdata triangle.txt vdiff vout
.endc

.end
