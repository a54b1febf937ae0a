Saarl offset, two slices at the end taps, trip points by binary search
* One mismatch sample a run. Each step restarts from an operating point with the input held and
* CLK high, so that the next decision starts as at a falling clock edge in the converter: the clock
* driver resets the latches and makes the corner's equalizing pulse, CLK rises half a period after
* it fell, and the outputs are read 1.3 ns after CLKS rises. No earlier decision can bias the next.
* Eight steps over +-32 mV leave 0.25 mV of resolution. The window was +-16 mV until the
* extracted slice's top tap at ss_cold put trip points outside it.

.include ../cells/saarl_bias.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_slice.spice
.include ../cells/saarl_srlatch.spice
.include ../cells/saarl_clkdrv.spice

.param tapbottom={vrefn+(vrefp-vrefn)/16}
.param taptop={vrefp-(vrefp-vrefn)/16}
.param stepbottom=0 steptop=0

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ibias VDD NBIAS 20u
vpd PD 0 0
xbias VDD 0 NBIAS PD EN PBIAS VCLAMP saarl_bias
* The other thirteen slices' gates on the bias lines: six tail units a slice on NBIAS (cgg 10.2 fF
* each), ten bleeders a slice on PBIAS (cgg 10.8 fF each) and three clamp fingers a slice on VCLAMP
* (cgg 2.2 fF each), from the tt operating point of the schematic preamplifier.
cslices_nbias NBIAS 0 797f
cslices_pbias PBIAS 0 1409f
cslices_vclamp VCLAMP 0 86f

* CLOCK DRIVER
* CLK falls 0.1 ns into the run and rises half a period later.
vclk clk_source 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+tedge} 0 {0.1n+0.5/fclk} 0 {0.1n+0.5/fclk+tedge} {vdd})
rclk clk_source CLK 50
xclock VDD 0 CLK PD CLKS CLKR EQS saarl_clkdrv
* The other thirteen slices: 29.1 fF a slice on CLKS and 43.6 fF on EQS (charge over VDD of one
* extracted slice at tt, as in the clock driver check), and the spines of the converter's top level.
cslices_clk CLKS 0 378f
cslices_eq EQS 0 567f
cwire_clks CLKS 0 80f
cwire_eqs EQS 0 80f
* The output register's four clock pins (1.8 fF each in the typical Liberty) and their wire.
cregister CLKR 0 27f

* BOTTOM SLICE
vinb vinb_source 0 {tapbottom+stepbottom}
rinb vinb_source VINB 50
vtapb tapb_source 0 {tapbottom}
rtapb tapb_source TAPB 50
xbottom VDD 0 VINB TAPB NBIAS PBIAS EN CLKS EQS VCLAMP OUTPB OUTNB saarl_slice
xsrb VDD 0 OUTPB OUTNB QB saarl_srlatch

* TOP SLICE
vint vint_source 0 {taptop+steptop}
rint vint_source VINT 50
vtapt tapt_source 0 {taptop}
rtapt tapt_source TAPT 50
xtop VDD 0 VINT TAPT NBIAS PBIAS EN CLKS EQS VCLAMP OUTPT OUTNT saarl_slice
xsrt VDD 0 OUTPT OUTNT QT saarl_srlatch

* THERMOMETER LOADS
* Each SR latch output drives the encoder: at most 17.7 fF of gate inputs (T13: a21oi_4, a21oi_2,
* o21bai_1 and o21a_1, from the typical Liberty) and 6 fF of wire.
cqqb QB 0 24f
cqqt QT 0 24f

.control
set num_threads=1
save v(VDD) v(CLKS) v(OUTPB) v(OUTPT)
let lowb = -0.032
let highb = 0.032
let lowt = -0.032
let hight = 0.032
* The run stops 1.3 ns after the latest CLKS edge that 250 MS/s and faster can give; a slower
* clock is caught below and prints nothing.
let tstop = 3.7n
let inside = 1

* BINARY SEARCH
* OUTP low after the edge means the input was above the trip point.
repeat 8
  let midb = (lowb+highb)/2
  let midt = (lowt+hight)/2
  alterparam stepbottom = $&midb
  alterparam steptop = $&midt
  reset
  tran 20p $&tstop
  meas tran supply find v(VDD) at=1n
  let half = supply/2
  meas tran trise when v(CLKS)=half rise=1
  let tread = trise+1.3n
  if tread > tstop-20p
    let inside = 0
  end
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
if (inside > 0) & (lowb > -0.0319) & (highb < 0.0319)
  let offset_bottom_mv = 500*(lowb+highb)
  print offset_bottom_mv
end
if (inside > 0) & (lowt > -0.0319) & (hight < 0.0319)
  let offset_top_mv = 500*(lowt+hight)
  print offset_top_mv
end
.endc

.end
