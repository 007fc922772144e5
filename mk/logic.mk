# ------------------------------------------------------------------------------
# logic.mk  --  sinc3 testbench and readout tests
# ------------------------------------------------------------------------------

LOGIC_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LOGIC_BUILD := $(LOGIC_ROOT)/build/logic

.PHONY: sinc3-bench test-readout

# The bench prints its two figures only after its last case, so a run that
# stops early or crashes leaves one of them out and the target fails.
sinc3-bench:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/sinc3_tb.vvp \
	    $(LOGIC_ROOT)/rtl/sinc3.sv $(LOGIC_ROOT)/tb/sinc3_tb.sv
	@cd $(LOGIC_BUILD) && vvp -n sinc3_tb.vvp > sinc3_tb.log; \
	    status=$$?; cat sinc3_tb.log; \
	    test $$status -eq 0 && \
	    grep -q '^failures = [0-9][0-9]*$$' sinc3_tb.log && \
	    grep -q '^unknown_outputs = [0-9][0-9]*$$' sinc3_tb.log

test-readout:
	@cd $(LOGIC_ROOT) && python3 -m unittest discover -s tests -p 'test_readout.py'

.PHONY: test-waveforms

test-waveforms:
	@cd $(LOGIC_ROOT) && python3 -m unittest discover -s tests -p 'test_waveforms.py'
