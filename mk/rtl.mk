# ------------------------------------------------------------------------------
# rtl.mk                   sequencer builds for d_cosim and Icarus
# ------------------------------------------------------------------------------

IVERILOG       ?= iverilog
VVP            ?= vvp
SEQUENCER_RTL  := rtl/poicyc_sequencer.sv
SEQUENCER_TEST := tests/rtl/tb_sequencer.sv

.PHONY: rtl-test seq-bench

# d_cosim takes the ports of the only top module, in declaration order
build/rtl/poicyc_sequencer.vvp: $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s poicyc_sequencer -o $@ $<

build/rtl/tb_sequencer.vvp: $(SEQUENCER_TEST) $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s tb_sequencer -o $@ $^

rtl-test: build/rtl/tb_sequencer.vvp
	$(VVP) -n $<

# builds from source into build/seq_bench
seq-bench:
	$(PYTHON) bench/seq_bench.py
