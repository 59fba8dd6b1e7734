# Encoder builds
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: rtl synth flow rtl-test

# Compile the RTL for d_cosim
rtl: build/rtl/encoder.vvp

build/rtl/encoder.vvp: rtl/encoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# Run the self-checking bench
rtl-test: build/rtl/encoder_tb.vvp
	set -o pipefail; vvp -n $< | tee build/rtl/encoder_tb.log
	@grep -qx 'failures = 0' build/rtl/encoder_tb.log

build/rtl/encoder_tb.vvp: rtl/encoder.sv rtl/encoder_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# Map onto the kit's cells
synth: build/synth/encoder.v

build/synth/encoder.v: rtl/encoder.sv synth/encoder.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/synth/encoder.log -c synth/encoder.tcl

# Place and route with the kit's stock flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/encoder/base

flow: build/flow/encoder_cells.spice

$(FLOW_RESULTS)/6_final.v: rtl/encoder.sv flow/encoder.mk flow/encoder.sdc flow/cts_leaves.tcl flow/keep_delay.tcl flow/report.tcl \
		flow/run.sh
	flow/run.sh
	@touch $@

# Write the routed cells in the kit's pin order, with their wires, for the power testbench
$(FLOW_RESULTS)/6_final.spef: $(FLOW_RESULTS)/6_final.v

build/flow/encoder_cells.spice: $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef synth/write_cells.py \
		signoff/rollcheck.toml
	$(PYTHON) synth/write_cells.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef $(STDCELL_SPICE) \
	    signoff/rollcheck.toml $@
