# HAND-OVER SEQUENCER
SEQ_BUILD := build/seq
SEQ_KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

.PHONY: seq seq-check seq-rtl-check seq-reset-check seq-spice-check

seq: spice/handover_seq.spice

$(SEQ_BUILD)/handover_seq.json $(SEQ_BUILD)/handover_seq.v &: rtl/handover_seq.sv synth/handover_seq.tcl
	mkdir -p $(SEQ_BUILD)
	SEQ_BUILD=$(SEQ_BUILD) TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/yosys.log -c synth/handover_seq.tcl

spice/handover_seq.spice: $(SEQ_BUILD)/handover_seq.json synth/write_spice.py
	python3 synth/write_spice.py $< $(SEQ_KIT)/spice/sky130_fd_sc_hd.spice $@

# CHECKS
seq-check: seq-rtl-check seq-reset-check seq-spice-check

seq-rtl-check:
	mkdir -p $(SEQ_BUILD)
	$(SEQ_IVERILOG) -o $(SEQ_BUILD)/handover_seq_tb.vvp tests/seq/handover_seq_tb.sv rtl/handover_seq.sv
	vvp -n $(SEQ_BUILD)/handover_seq_tb.vvp

seq-reset-check: $(SEQ_BUILD)/handover_seq.v
	$(SEQ_IVERILOG) -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(SEQ_BUILD)/reset_tb.vvp tests/seq/reset_tb.sv $< \
		$(SEQ_KIT)/verilog/primitives.v $(SEQ_KIT)/verilog/sky130_fd_sc_hd.v
	vvp -n $(SEQ_BUILD)/reset_tb.vvp

seq-spice-check: spice/handover_seq.spice
	python3 tests/seq/run_spice.py tests/seq/handover_seq.sp --build $(SEQ_BUILD)
