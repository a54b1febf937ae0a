saarl SR latch: input trip points, metastable inputs, set and reset delay

.include ../cells/saarl_srlatch.spice

.param vdd=1.8
.param vm={vdd/2+0.1}

* SUPPLY
vdd vdd 0 {vdd}

* STIMULUS
* Q is cleared first. Each input then falls slowly to find the level at which the latch flips,
* both inputs are parked at the lowest metastable level with Q at 0 and at 1, and the last
* edges are as steep as a comparator's outputs.
vsn sn_source 0 pwl(0 {vdd} 5n {vdd} 105n 0 110n 0 111n {vdd}
+ 240n {vdd} 241n {vm} 250n {vm} 251n {vdd}
+ 270n {vdd} 270.1n 0 272n 0 272.1n {vdd}
+ 290n {vdd} 291n {vm} 300n {vm} 301n {vdd}
+ 340n {vdd} 340.05n 0 345n 0 345.05n {vdd})
vrn rn_source 0 pwl(0 0 2n 0 2.1n {vdd}
+ 120n {vdd} 220n 0 225n 0 226n {vdd}
+ 240n {vdd} 241n {vm} 250n {vm} 251n {vdd}
+ 290n {vdd} 291n {vm} 300n {vm} 301n {vdd}
+ 320n {vdd} 320.05n 0 325n 0 325.05n {vdd})
rsn sn_source sn 50
rrn rn_source rn 50

* LATCH AND ENCODER INPUT
xsr vdd 0 sn rn q saarl_srlatch
xencoder q 0 0 vdd vdd encoder_out sky130_fd_sc_hd__inv_1

* WIRE LOADS
cwire_q q 0 6f
cwire_out encoder_out 0 2f

.tran 10p 360n
.save v(vdd) v(sn) v(rn) v(q) v(xsr.qb)

.control
set num_threads=1
run
let half = v(vdd)[0]/2
meas tran set_trip find v(sn) when v(q)=$&half rise=1
meas tran reset_trip find v(rn) when v(q)=$&half fall=1
meas tran q_metastable_low max v(q) from=240n to=260n
meas tran q_metastable_high min v(q) from=290n to=310n
meas tran reset_delay trig v(rn) val=$&half fall=2 targ v(q) val=$&half fall=2
meas tran set_delay trig v(sn) val=$&half fall=3 targ v(q) val=$&half rise=3
let set_trip_mv = set_trip*1000
let reset_trip_mv = reset_trip*1000
let half_supply_mv = half*1000
let set_delay_ps = set_delay*1e12
let reset_delay_ps = reset_delay*1e12
print half_supply_mv set_trip_mv reset_trip_mv q_metastable_low q_metastable_high set_delay_ps reset_delay_ps
.endc
.end
