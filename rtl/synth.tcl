# Run from the project root as: yosys -c rtl/synth.tcl (OUT selects the output folder).
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/encoder"}]
file mkdir $out

# READ
read_liberty -lib $liberty
read_slang rtl/saarl_encoder.sv
hierarchy -check -top saarl_encoder

# MAP
synth -top saarl_encoder -flatten
dfflibmap -liberty $liberty

# Map for delay rather than with the stock abc script, which gave 1.27 ns instead of 0.83 ns from
# a tap to the register with the ss_100C_1v60 Liberty.
abc -liberty $liberty -script {+strash;dc2;balance;dch,-f;map,-D,1;buffer;upsize,-D,1;dnsize,-D,1}

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECK
check -assert
select -assert-none {saarl_encoder/t:$_*}
select -assert-count 4 saarl_encoder/t:sky130_fd_sc_hd__dfrtp_*
tee -o $out/saarl_encoder.stat stat -liberty $liberty
tee -a $out/saarl_encoder.stat ltp -noff

# WRITE
write_json $out/saarl_encoder.json
write_verilog -noattr -noexpr $out/saarl_encoder.v
