.PHONY: cosim logic flow

# shell first, so that its timescale reaches the controller too
build/amp_ctrl.vvp: rtl/amp_ctrl_cosim.sv rtl/amp_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s amp_ctrl_cosim -o $@ $^

cosim: build/amp_ctrl.vvp

logic:
	$(or $(PYTHON),python3) logic/run.py

flow:
	$(or $(PYTHON),python3) flow/run.py
