.subckt saarl_slice VDD VSS INP INN NBIAS EN CLK EQ OUTP OUTN
* OUTP falls when INP is above INN at the rising edge of CLK.
xpreamp VDD VSS INP INN NBIAS EN EQ PREP PREN saarl_preamp
xlatch VDD VSS PREP PREN CLK OUTP OUTN saarl_latch

* WIRE LOADS
* Routing PREP and PREN across the common-centroid pair and the sixteen M9, M10 units is expected
* to give 8 to 10 fF a side.
cwire_prep PREP VSS 10f
cwire_pren PREN VSS 10f
.ends saarl_slice
