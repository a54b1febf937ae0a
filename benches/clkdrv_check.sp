saarl clock driver: CLKS and CLKR delay and skew, EQS width, power-down

.include ../cells/saarl_clkdrv.spice

.param vdd=1.8 fclk=250e6 tedge=100e-12
.param period={1/fclk}

* SUPPLY
vdd vdd 0 {vdd}

* STIMULUS
* PD rises while CLK is high in the fourth cycle and falls while CLK is low in the sixth, so that
* both gating edges meet the clock in the state where a glitch could pass.
vclk clk_source 0 pulse(0 {vdd} {period/2} {tedge} {tedge} {period/2-tedge} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 0 {3.6*period} 0 {3.6*period+tedge} {vdd} {5.2*period} {vdd} {5.2*period+tedge} 0)
rpd pd_source pd 50

* DRIVER
xdriver vdd 0 clk pd clks clkr eqs saarl_clkdrv

* REGISTER CLOCK LOAD
xflop0 clkr 0 vdd 0 0 vdd vdd q0 sky130_fd_sc_hd__dfrtp_1
xflop1 clkr 0 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__dfrtp_1
xflop2 clkr 0 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__dfrtp_1
xflop3 clkr 0 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__dfrtp_1

* SLICE LOADS
* Gate and wiring loads of 15 slices. One extracted slice at tt, driven by 100 ps edges, drew the
* charge of 29.1 fF from CLK and 43.6 fF from EQ (charge over VDD, both edges within 2%).
cslices_clk clks 0 437f
cslices_eq eqs 0 654f

* WIRE LOADS
cwire_clks clks 0 100f
cwire_eqs eqs 0 80f
cwire_clkr clkr 0 20f
cwire_q0 q0 0 1f
cwire_q1 q1 0 1f
cwire_q2 q2 0 1f
cwire_q3 q3 0 1f

.tran 5p {8*period}
.save v(vdd) v(clk) v(pd) v(clks) v(clkr) v(eqs) i(vdd)

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9

* CLOCK DELAYS, SECOND FULL CYCLE
meas tran clks_rise trig v(clk) val=$&half rise=2 targ v(clks) val=$&half rise=2
meas tran clks_fall trig v(clk) val=$&half fall=2 targ v(clks) val=$&half fall=2
meas tran clkr_rise trig v(clk) val=$&half rise=2 targ v(clkr) val=$&half rise=2
meas tran clkr_fall trig v(clk) val=$&half fall=2 targ v(clkr) val=$&half fall=2
meas tran clks_rise_time trig v(clks) val=$&low rise=2 targ v(clks) val=$&high rise=2
meas tran clks_fall_time trig v(clks) val=$&high fall=2 targ v(clks) val=$&low fall=2

* EQUALIZING PULSE
meas tran eqs_start trig v(clk) val=$&half fall=2 targ v(eqs) val=$&half rise=2
meas tran eqs_width trig v(eqs) val=$&half rise=2 targ v(eqs) val=$&half fall=2
meas tran eqs_after_clks trig v(clks) val=$&half fall=2 targ v(eqs) val=$&half rise=2
meas tran eqs_at_rise max v(eqs) from=6n to=7.5n

* POWER-DOWN
meas tran clks_pd_max max v(clks) from=16n to=21n
meas tran eqs_pd_max max v(eqs) from=14.5n to=21n
meas tran eqs_pulses_left when v(eqs)=$&half rise=4

* SUPPLY POWER, TWO CYCLES BEFORE POWER-DOWN
meas tran supply_current avg i(vdd) from=4n to=12n

let clks_rise_ps = clks_rise*1e12
let clks_fall_ps = clks_fall*1e12
let clkr_rise_ps = clkr_rise*1e12
let clkr_fall_ps = clkr_fall*1e12
let clkr_lag_rise_ps = (clkr_rise-clks_rise)*1e12
let clkr_lag_fall_ps = (clkr_fall-clks_fall)*1e12
let clks_rise_time_ps = clks_rise_time*1e12
let clks_fall_time_ps = clks_fall_time*1e12
let eqs_start_ps = eqs_start*1e12
let eqs_width_ps = eqs_width*1e12
let eqs_after_clks_ps = eqs_after_clks*1e12
let supply_power_mw = -supply_current*v(vdd)[0]*1000
print clks_rise_ps clks_fall_ps clkr_rise_ps clkr_fall_ps clkr_lag_rise_ps clkr_lag_fall_ps
print clks_rise_time_ps clks_fall_time_ps eqs_start_ps eqs_width_ps eqs_after_clks_ps
print eqs_at_rise clks_pd_max eqs_pd_max eqs_pulses_left supply_power_mw
.endc
.end
