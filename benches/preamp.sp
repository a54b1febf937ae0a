Saarl preamplifier gain, loop gain of the cross-coupled load and hysteresis
* The preamplifier drives a latch held in reset, its real load. The input moves against a tap
* held at vcm.
*   gain_db     slope of OUTP - OUTN against INP - INN where the outputs balance, from a DC sweep
*   loop_gain   T = (Gcm - Gdm)/(Gcm + Gdm) from AC current injections into the outputs, with
*               Gdm = gm_d - gm_c + gds and Gcm = gm_d + gm_c + gds a side. The tail removes the
*               pair's gds from Gcm, which makes T read about 0.03 low.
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
xbias VDD 0 NBIAS PD EN PBIAS VCLAMP saarl_bias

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
xpreamp VDD 0 INP INN NBIAS PBIAS EN EQ VCLAMP PREP PREN saarl_preamp
xlatch VDD 0 PREP PREN CLK OUTP OUTN saarl_latch

* WIRE LOADS
* The preamplifier stays a schematic here, so its outputs carry the wiring that extraction of the
* drawn slice finds on them: 56.4 fF on each, 13.6 fF of it between the two.
cwire_prep PREP 0 42.8f
cwire_pren PREN 0 42.8f
cwire_between PREP PREN 13.6f

* CURRENT INJECTION
iinjp 0 PREP dc 0 ac 0
iinjn 0 PREN dc 0 ac 0

.control
set num_threads=1
save v(INP) v(INN) v(PREP) v(PREN) v(tap_source)

* GAIN
op
let tap = v(tap_source)
set equalin = $&tap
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
* Conductances of the output nodes from unit AC injections at two operating points: at the
* balance found above, and with the inputs equal. A latching load jumps at its balance in the
* sweep, but with equal inputs the symmetric cell has its symmetric point, unstable or not, as an
* operating point, and there Gdm is negative and T above 1. The larger T stands.
set balancein = $&balance
set worst = -1
foreach input $balancein $equalin
  alter vin $input
  op
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = -1
  ac lin 1 1 1
  let gdm = 2/real(v(PREP)-v(PREN))
  set gdm = $&gdm
  alter @iinjn[acmag] = 1
  ac lin 1 1 1
  let gcm = 2/real(v(PREP)+v(PREN))
  let both = vector(2)
  let both[0] = (gcm-$gdm)/(gcm+$gdm)
  let both[1] = $worst
  let larger = vecmax(both)
  set worst = $&larger
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
end
let loop_gain = $worst
print loop_gain

* HYSTERESIS
tran 2n 4u
set wr_singlescale
set wr_vecnames
let vdiff = v(INP)-v(INN)
let vout = v(PREP)-v(PREN)
wrdata triangle.txt vdiff vout
.endc

.end
