# ------------------------------------------------------------------------------
# model.mk  --  loop model tests and records
# ------------------------------------------------------------------------------

MODEL_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MODEL_BUILD    := $(MODEL_ROOT)/build/model
PARAMS         ?= tests/cases/model/ideal.params
MODE           ?= 0
SPECTRA_CLOCKS ?= 4194304

.PHONY: test-model model-linearity model-spectra

test-model:
	@cd $(MODEL_ROOT) && \
	    python3 -m unittest discover -s tests -p 'test_spectrum.py' && \
	    python3 -m unittest discover -s tests -p 'test_model.py'

# ==============================================================================
# Records outside CI
# ==============================================================================

model-linearity:
	@python3 $(MODEL_ROOT)/scripts/model.py linearity --params $(abspath $(PARAMS)) \
	    --mode $(MODE) --out $(MODEL_BUILD)/linearity_mode$(MODE)

model-spectra:
	@python3 $(MODEL_ROOT)/scripts/model.py spectra --params $(abspath $(PARAMS)) \
	    --clocks $(SPECTRA_CLOCKS) --out $(MODEL_BUILD)/spectra
