BUILD := build
ENCODER := $(BUILD)/encoder

.PHONY: all encoder encoder-tb
.DELETE_ON_ERROR:

all: encoder

# ENCODER
encoder: $(ENCODER)/saarl_encoder.spice

$(ENCODER)/saarl_encoder.json: rtl/saarl_encoder.sv rtl/synth.tcl
	mkdir -p $(ENCODER)
	TMPDIR=/tmp OUT=$(ENCODER) yosys -q -l $(ENCODER)/synth.log -c rtl/synth.tcl

$(ENCODER)/saarl_encoder.spice: $(ENCODER)/saarl_encoder.json rtl/spice_netlist.py
	python3 rtl/spice_netlist.py $< $@ --top saarl_encoder --ports CLK RST_N T D

encoder-tb: rtl/tb_saarl_encoder.sv rtl/saarl_encoder.sv
	mkdir -p $(ENCODER)
	iverilog -g2012 -o $(ENCODER)/tb_saarl_encoder.vvp $^
	vvp -n $(ENCODER)/tb_saarl_encoder.vvp
