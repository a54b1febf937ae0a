.subckt saarl_slice VDD VSS INP INN NBIAS PBIAS EN CLK EQ VCLAMP OUTP OUTN
* OUTP falls when INP is above INN at the rising edge of CLK.
xpreamp VDD VSS INP INN NBIAS PBIAS EN EQ VCLAMP PREP PREN saarl_preamp
xlatch VDD VSS PREP PREN CLK OUTP OUTN saarl_latch
.ends saarl_slice
