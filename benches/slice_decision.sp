Saarl decision time of the drawn slice alone
* Two slices at 2 mV of each sign against the tap, each loaded by its SR latch. The bias comes
* from two mirror units, the bleeder reference and the clamp line as in the bias block, and CLK and EQ come from
* sources with the corner's edge. The equalizing pulse is 0.5 ns wide, inside the 0.34 to 0.77 ns that the clock driver
* makes over the corners. Cycle 1 is measured, as in the converter's decision bench, and the run
* length is that of 250 MS/s.

.include ../cells/saarl_slice.spice
.include ../cells/saarl_preamp.spice
.include ../cells/saarl_latch.spice
.include ../cells/saarl_srlatch.spice

.param vcm=1.0
.param period={1/fclk}

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
ven en_source 0 {vdd}
ren en_source EN 50
ibias VDD NBIAS 20u
xdiode1 NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdiode2 NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* the bleeder reference of the bias block
xref REFERENCE NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xhold PBIAS VDD REFERENCE 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbias1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpbias2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the clamp line of the bias block
xbal1 BALANCE BALANCE VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.16 nf=8 ad=0.928 as=1.16 pd=5.52 ps=6.9
xbal2 BALANCE BALANCE VDD VDD sky130_fd_pr__pfet_01v8 w=6.4 l=0.16 nf=8 ad=0.928 as=1.16 pd=5.52 ps=6.9
xbalsink BALANCE NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xclampd VCLAMP VCLAMP BALANCE VDD sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=50.32 ps=62.9
xclampsink VCLAMP NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cclamp VCLAMP 0 2p

* CLOCK AND EQUALIZING PULSE
* CLK rises at half a period; EQ starts at each falling edge.
vclk clk_source 0 pulse(0 {vdd} {0.5*period} {tedge} {tedge} {0.5*period-tedge} {period})
rclk clk_source CLK 50
veq eq_source 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5n-tedge} {period})
req eq_source EQ 50

* SLICES
vtap tap_source 0 {vcm}
rtapplus tap_source TAPPLUS 50
rtapminus tap_source TAPMINUS 50
vinplus inplus_source 0 {vcm+2m}
rinplus inplus_source INPLUS 50
xplus VDD 0 INPLUS TAPPLUS NBIAS PBIAS EN CLK EQ VCLAMP OUTPPLUS OUTNPLUS saarl_slice
xsrplus VDD 0 OUTPPLUS OUTNPLUS QPLUS saarl_srlatch
vinminus inminus_source 0 {vcm-2m}
rinminus inminus_source INMINUS 50
xminus VDD 0 INMINUS TAPMINUS NBIAS PBIAS EN CLK EQ VCLAMP OUTPMINUS OUTNMINUS saarl_slice
xsrminus VDD 0 OUTPMINUS OUTNMINUS QMINUS saarl_srlatch
* encoder inputs and wire, as in the converter's decision bench
cqplus QPLUS 0 24f
cqminus QMINUS 0 24f

.control
set num_threads=1
save v(VDD) v(CLK) v(OUTPPLUS) v(OUTNPLUS) v(OUTPMINUS) v(OUTNMINUS)
tran 5p 8.5n

meas tran supply find v(VDD) at=1n
let half = supply/2
meas tran rise1 when v(CLK)=half rise=2
meas tran fall1 when v(CLK)=half fall=2

* DECISION TIME
* The loser must cross mid-supply and the winner must stay above it until the falling edge.
meas tran plusloser when v(OUTPPLUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran pluswinner min v(OUTNPLUS) from=$&rise1 to=$&fall1
meas tran minusloser when v(OUTNMINUS)=half fall=1 from=$&rise1 to=$&fall1
meas tran minuswinner min v(OUTPMINUS) from=$&rise1 to=$&fall1
if (pluswinner > half) & (minuswinner > half)
  let decision_time_ns = 1e9*(max(plusloser, minusloser)-rise1)
  print decision_time_ns
end
.endc

.end
