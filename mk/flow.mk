# ------------------------------------------------------------------------------
# flow.mk  --  sinc3 through Yosys and OpenROAD, and its figures
# ------------------------------------------------------------------------------

FLOW_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
FLOW_BUILD := $(FLOW_ROOT)/build/flow
FLOW_ORFS  := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
              DESIGN_CONFIG=$(FLOW_ROOT)/flow/config.mk WORK_HOME=$(FLOW_BUILD)

.PHONY: sinc3-flow test-flow-figures

# The flow runs from build/flow, so nothing is written under $(FLOW_HOME). Its
# output goes to flow.log, because the bench's figures must be all that is
# printed. yosys-abc puts its scratch files in TMPDIR. The flow's own `make run`
# hands its settings to flow/sta.tcl, once for each corner.
sinc3-flow:
	@test -n "$(FLOW_HOME)" || { echo "sinc3-flow: FLOW_HOME is not set" >&2; exit 1; }
	@rm -rf $(FLOW_BUILD) && mkdir -p $(FLOW_BUILD)
	@cd $(FLOW_BUILD) && TMPDIR=/tmp $(FLOW_ORFS) finish > flow.log 2>&1 || \
	    { tail -n 30 flow.log >&2; echo "sinc3-flow: flow failed, see $(FLOW_BUILD)/flow.log" >&2; exit 1; }
	@cd $(FLOW_BUILD) && for corner in slow fast; do \
	    STA_CORNER=$$corner $(FLOW_ORFS) run RUN_SCRIPT=$(FLOW_ROOT)/flow/sta.tcl \
	        RUN_LOG_NAME_STEM=sta_$$corner >> flow.log 2>&1 || \
	    { tail -n 30 flow.log >&2; echo "sinc3-flow: timing at $$corner failed" >&2; exit 1; }; \
	done
	@python3 $(FLOW_ROOT)/scripts/flow_figures.py $(FLOW_BUILD)

test-flow-figures:
	@cd $(FLOW_ROOT) && python3 -m unittest discover -s tests -p 'test_flow_figures.py'
