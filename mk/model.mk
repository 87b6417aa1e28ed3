# Converter model: the real-number array, cal DAC and comparator around the sequencer RTL

MODEL_BUILD ?= build/model
MODEL_SOURCES := model/model_parameters.sv model/gaussian_source.sv model/cdac_model.sv model/caldac_model.sv \
  model/comparator_model.sv model/slical_model.sv model/model_bench.sv rtl/sequencer.sv

.PHONY: model

model: $(MODEL_BUILD)/model_bench

# Verilator runs the long records (about 80 times faster than Icarus here); the logic bench
# runs the same sources in Icarus
$(MODEL_BUILD)/model_bench: $(MODEL_SOURCES)
	mkdir -p $(MODEL_BUILD)
	verilator --binary --timing -j 2 --timescale 1ns/1ps -Wno-fatal -Wno-lint -Wno-style \
	  --top-module model_bench --Mdir $(MODEL_BUILD)/obj_dir -o ../model_bench $(MODEL_SOURCES) \
	  > $(MODEL_BUILD)/verilator.log 2>&1 || { tail -20 $(MODEL_BUILD)/verilator.log; exit 1; }
