Saarl decision time and overdrive recovery of the end slices on the converter's shared input
* The whole converter as the top level wires it: fifteen slices on the one VIN pin, fed from a
* 50 ohm source, the ladder with its tap decoupling, bias, clock driver, SR latches, encoder and
* register. VIN changes at falling CLK edges, so each level is held through one conversion. The
* slice under test is slice 1 for vcm 0.825 V and slice 15 for vcm 1.175 V, and vcm is its tap.
*   cycle 0  tap + 2 mV     settles the history
*   cycle 1  tap + 2 mV     held, loser OUTP
*   cycle 2  tap - 2 mV     alternating, loser OUTN
*   cycle 3  tap - 2 mV     held, loser OUTN
*   cycle 4  tap + 2 mV     alternating, loser OUTP
*   cycle 5  1.2 V          full scale high
*   cycle 6  tap - 2 mV     recovery, loser OUTN
*   cycle 7  0.8 V          full scale low
*   cycle 8  tap + 2 mV     recovery, loser OUTP
* Times run from the CLK pin (after its 50 ohm source) at mid-supply to the losing slice output at
* mid-supply, inside the high phase, and the winner must stay above mid-supply until CLK falls.

.include ../cells/saarl_ladder.spice
.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_slice.spice
.include ../cells/saarl_srlatch.spice
.include ../cells/saarl_clkdrv.spice
.include ../build/encoder/saarl_encoder.spice
.include ../cells/saarl_adc.spice

.param vcm=0.825
.param period={1/fclk}
.param vplus={vcm+2m} vminus={vcm-2m}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
* The reference source forces each ladder end through 10 ohm and senses it at the pin, as in the
* converter bench.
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
vtap_level tap_level 0 {vcm}

* STIMULUS
* CLK is low for the first half cycle, so cycle n decides at the rising edge (n + 0.5) periods in.
vin_source vin_source 0 pwl(0 {vplus}
+ {2*period} {vplus} {2*period+tedge} {vminus}
+ {4*period} {vminus} {4*period+tedge} {vplus}
+ {5*period} {vplus} {5*period+tedge} 1.2
+ {6*period} 1.2 {6*period+tedge} {vminus}
+ {7*period} {vminus} {7*period+tedge} 0.8
+ {8*period} 0.8 {8*period+tedge} {vplus})
rin vin_source vin 50
vclk clk_source 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2-tedge} {period})
rclk clk_source clk 50
vpd pd_source 0 0
rpd pd_source pd 50
vrst rst_source 0 {vdd}
rrst rst_source rst_n 50

* CONVERTER
xadc vdd 0 vin vrefp vrefn ibias clk pd rst_n d0 d1 d2 d3 saarl_adc

* OUTPUT LOAD
* Each code bit drives a kit inverter and 10 fF of routing.
xload0 d0 0 0 vdd vdd dload0 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdd vdd dload1 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdd vdd dload2 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vdd vdd dload3 sky130_fd_sc_hd__inv_1
cload0 d0 0 10f
cload1 d1 0 10f
cload2 d2 0 10f
cload3 d3 0 10f

.option klu
.tran 20p {9*period+0.2n}
.save v(vdd) v(clk) v(vin) v(vin_source) v(tap_level) v(xadc.clks) v(xadc.eqs)
+ v(xadc.outp1) v(xadc.outn1) v(xadc.outp15) v(xadc.outn15) v(xadc.t1) v(xadc.t15)
+ v(xadc.xslice1.prep) v(xadc.xslice1.pren) v(xadc.xslice15.prep) v(xadc.xslice15.pren)

.control
set num_threads=1
run

* SLICE UNDER TEST
meas tran supply find v(vdd) at=1n
meas tran tapnominal find v(tap_level) at=1n
let half = supply/2
let bottom = 1
if tapnominal > 1
  let bottom = 0
end
let outp = bottom*v(xadc.outp1)+(1-bottom)*v(xadc.outp15)
let outn = bottom*v(xadc.outn1)+(1-bottom)*v(xadc.outn15)
let tap = bottom*v(xadc.t1)+(1-bottom)*v(xadc.t15)
let prep = bottom*v(xadc.xslice1.prep)+(1-bottom)*v(xadc.xslice15.prep)
let pren = bottom*v(xadc.xslice1.pren)+(1-bottom)*v(xadc.xslice15.pren)
let pindrift = v(vin)-v(vin_source)
let predrift = prep-pren

* TAP AT THE OPERATING POINT
meas tran tapstart find tap at=1n
let tap_error_mv = 1000*(tapstart-tapnominal)
print tap_error_mv

* EDGES
* pinrise[n] and pinfall[n] bound the high phase of cycle n.
let pinrise = vector(9)
let pinfall = vector(9)
let clksrise = vector(9)
let n = 0
while n < 9
  let k = n+1
  meas tran edgerise when v(clk)=half rise=$&k
  meas tran edgefall when v(clk)=half fall=$&k
  meas tran edgeclks when v(xadc.clks)=half rise=$&k
  let pinrise[n] = edgerise
  let pinfall[n] = edgefall
  let clksrise[n] = edgeclks
  let n = n+1
end

* DECISIONS
* sense[n] is +1 where the input lies above the tap, so that OUTP loses, and -1 where it lies below.
* A loser that never crosses keeps -1, and any such cycle voids the figures that use it.
let sense = vector(9)*0+1
let sense[2] = -1
let sense[3] = -1
let sense[6] = -1
let sense[7] = -1
let decision = vector(9)
let pindrift_mv = vector(9)
let preamp_mv = vector(9)
let n = 0
while n < 9
  let from = pinrise[n]
  let to = pinfall[n]
  let edge = clksrise[n]
  let loser = -1
  let winner = 0
  if sense[n] > 0
    meas tran loser when outp=half fall=1 from=$&from to=$&to
    meas tran winner min outn from=$&from to=$&to
  else
    meas tran loser when outn=half fall=1 from=$&from to=$&to
    meas tran winner min outp from=$&from to=$&to
  end
  let decision[n] = -1
  if (loser > 0) & (winner > half)
    let decision[n] = 1e9*(loser-from)
  end
  meas tran drift find pindrift at=$&from
  meas tran preamp find predrift at=$&edge
  let pindrift_mv[n] = 1000*drift
  let preamp_mv[n] = 1000*sense[n]*preamp
  let n = n+1
end

* FIGURES
* The VIN pin error is taken at the CLK pin edge of the four 2 mV cycles, the largest in size,
* and the preamplifier output at the CLKS edge in the sense of the input, the smallest.
* Each case is printed where its slice decided right, so that a missing line names the wrong one.
let decision_plus_held_ns = decision[1]
let decision_minus_held_ns = decision[3]
let decision_minus_alt_ns = decision[2]
let decision_plus_alt_ns = decision[4]
let recovery_minus_ns = decision[6]
let recovery_plus_ns = decision[8]
if decision_plus_held_ns > 0
  print decision_plus_held_ns
end
if decision_minus_held_ns > 0
  print decision_minus_held_ns
end
if decision_plus_alt_ns > 0
  print decision_plus_alt_ns
end
if decision_minus_alt_ns > 0
  print decision_minus_alt_ns
end
if recovery_minus_ns > 0
  print recovery_minus_ns
end
if recovery_plus_ns > 0
  print recovery_plus_ns
end
let vin_error_mv = pindrift_mv[1]
let n = 2
while n < 5
  if abs(pindrift_mv[n]) > abs(vin_error_mv)
    let vin_error_mv = pindrift_mv[n]
  end
  let n = n+1
end
let preamp_held_mv = min(preamp_mv[1], preamp_mv[3])
let preamp_alt_mv = min(preamp_mv[2], preamp_mv[4])
print vin_error_mv preamp_held_mv preamp_alt_mv
if (decision[1] > 0) & (decision[3] > 0)
  let decision_held_ns = max(decision[1], decision[3])
  print decision_held_ns
end
if (decision[2] > 0) & (decision[4] > 0)
  let decision_alt_ns = max(decision[2], decision[4])
  print decision_alt_ns
end
if (decision[1] > 0) & (decision[2] > 0) & (decision[3] > 0) & (decision[4] > 0)
  let decision_time_ns = max(max(decision[1], decision[3]), max(decision[2], decision[4]))
  print decision_time_ns
end
if (decision[5] > 0) & (decision[6] > 0) & (decision[7] > 0) & (decision[8] > 0)
  let recovery_time_ns = max(decision[6], decision[8])
  print recovery_time_ns
end
.endc

.end
