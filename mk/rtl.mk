# Sequencer RTL: the d_cosim image for ngspice, the self-checking bench in the model and the cosim smoke run

RTL_BUILD ?= build/rtl
IVERILOG ?= iverilog -g2012

.PHONY: rtl logic-bench cosim-smoke

rtl: $(RTL_BUILD)/sequencer_cosim.vvp

# The shim drives the only top-level module, so the top is named explicitly
$(RTL_BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s sequencer_cosim -o $@ $^

# The bench compiles the model and the sequencer itself, once for all of its cases
logic-bench:
	python3 -m slical.logic_bench

cosim-smoke: $(RTL_BUILD)/sequencer_cosim.vvp
	rm -rf $(RTL_BUILD)/smoke && mkdir -p $(RTL_BUILD)/smoke
	cp tests/rtl/cosim_smoke.sp $(RTL_BUILD)/smoke/
	ln -s ../sequencer_cosim.vvp $(RTL_BUILD)/smoke/sequencer_cosim.vvp
	cd $(RTL_BUILD)/smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	cat $(RTL_BUILD)/smoke/sequencer.log
	grep "^smoke_" $(RTL_BUILD)/smoke/cosim_smoke.log
	grep -q "^cal_done cycles=75$$" $(RTL_BUILD)/smoke/sequencer.log
	awk -F'value=' '/^code/ { n++; if ($$2 < 664 || $$2 > 666) bad++ } END { exit !(n >= 4 && !bad) }' \
	  $(RTL_BUILD)/smoke/sequencer.log
