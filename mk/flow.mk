# Sequencer through the kit's stock OpenROAD flow, in build/logic_flow

.PHONY: logic-flow
logic-flow:
	python3 -m slical.logic_flow
