Saarl offset, two slices at the end taps, trip points by binary search
* One mismatch sample a run. Each step restarts from an operating point with the input held,
* as at a falling clock edge: a 0.6 ns EQ pulse from time zero, the rising edge half a period
* later and the outputs read 1.3 ns after it, so no earlier decision can bias the next one.
* Ten steps over +-30 mV leave 0.06 mV of resolution.

.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_slice.spice
.include ../cells/saarl_srlatch.spice

.param tapbottom={vrefn+(vrefp-vrefn)/16}
.param taptop={vrefp-(vrefp-vrefn)/16}
.param stepbottom=0 steptop=0

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD IBIAS 20u
vpd PD 0 0
xbias VDD 0 IBIAS PD NBIAS saarl_bias

* CLOCK AND EQUALIZING PULSE
vclk clk_source 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_source CLK 50
veq eq_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.6n-tedge} {1/fclk})
req eq_source EQ 50

* BOTTOM SLICE
vinb vinb_source 0 {tapbottom+stepbottom}
rinb vinb_source VINB 50
vtapb tapb_source 0 {tapbottom}
rtapb tapb_source TAPB 50
xbottom VDD 0 VINB TAPB NBIAS CLK EQ OUTPB OUTNB saarl_slice
xsrb VDD 0 OUTPB OUTNB QB saarl_srlatch

* TOP SLICE
vint vint_source 0 {taptop+steptop}
rint vint_source VINT 50
vtapt tapt_source 0 {taptop}
rtapt tapt_source TAPT 50
xtop VDD 0 VINT TAPT NBIAS CLK EQ OUTPT OUTNT saarl_slice
xsrt VDD 0 OUTPT OUTNT QT saarl_srlatch

.control
set num_threads=1
save v(VDD) v(CLK) v(OUTPB) v(OUTPT)
let lowb = -0.03
let highb = 0.03
let lowt = -0.03
let hight = 0.03

* BINARY SEARCH
* OUTP low after the edge means the input was above the trip point.
repeat 10
  let midb = (lowb+highb)/2
  let midt = (lowt+hight)/2
  alterparam stepbottom = $&midb
  alterparam steptop = $&midt
  reset
  tran 10p 3.4n
  meas tran supply find v(VDD) at=1n
  let half = supply/2
  meas tran trise when v(CLK)=half rise=1
  let tread = trise+1.3n
  meas tran outb find v(OUTPB) at=$&tread
  meas tran outt find v(OUTPT) at=$&tread
  if outb < half
    let highb = midb
  else
    let lowb = midb
  end
  if outt < half
    let hight = midt
  else
    let lowt = midt
  end
  destroy all
end

* RESULTS
* A search that ends against a bound found no flip inside the range and prints nothing.
if (lowb > -0.0299) & (highb < 0.0299)
  let offset_bottom_mv = 500*(lowb+highb)
  print offset_bottom_mv
end
if (lowt > -0.0299) & (hight < 0.0299)
  let offset_top_mv = 500*(lowt+hight)
  print offset_top_mv
end
.endc

.end
