# ------------------------------------------------------------------------------
# Makefile  --  Tahra results, characterisation and CI
# ------------------------------------------------------------------------------

SIGNOFF  ?= signoff
CONFIG   := signoff/tahra.toml
EXTRA    := benches/characterise.toml
SIM      := $(SIGNOFF) sim
MODES    := 0 1

include mk/logic.mk
include mk/flow.mk
include mk/model.mk

.PHONY: all results blocks op loopgain noise timing crossings unit test test-timing clean
.PHONY: test-scripts transfer power-blocks model-records
.PHONY: layout layout-picture

all: results

# ==============================================================================
# Typical-corner results of every transistor bench
# ==============================================================================

RESULT_BENCHES := settle_int1 settle_int2 startup power dc fullscale ripple sine

results:
	@for bench in $(RESULT_BENCHES); do \
	    $(SIM) $(CONFIG) $$bench --corner tt --at mode=0,1 --samples 0 || exit 1; \
	done

# ==============================================================================
# Characterisation outside the sign-off rows
# ==============================================================================

blocks:
	@for bench in switch_tg_tb comparator_tb daclatch_tb clockgen_tb; do \
	    $(SIM) $(EXTRA) $$bench --corner tt || exit 1; \
	done

CORNERS := tt,ss_cold,ff_hot

op:
	@$(SIM) $(EXTRA) ringamp_op --corner $(CORNERS) --schematic --at mode=0,1

loopgain:
	@$(SIM) $(EXTRA) loopgain_int1 loopgain_int2 --corner $(CORNERS) --schematic --at mode=0,1

noise:
	@$(SIM) $(EXTRA) noise_int1 --corner $(CORNERS) --schematic --at mode=0,1

timing:
	@$(SIM) $(EXTRA) timing --corner tt --at mode=0,1

# DC error over eleven levels, and supply power by block, at typical
transfer:
	@$(SIM) $(EXTRA) transfer --corner tt --at mode=0,1 --out build/transfer

power-blocks:
	@$(SIM) $(EXTRA) power_blocks --corner tt --at mode=0,1

# Loop model's DC transfer and long spectrum at each corner and mode
model-records:
	@$(SIM) benches/records.toml model_records --corner $(CORNERS) --at mode=0,1 \
	    --out build/model-records

# ==============================================================================
# Crossings of the specification's ranges
# ==============================================================================
# Slow and cold at the high supply, fast and hot at the low supply, and the
# passives at both ends against typical transistors. Each block's shortest
# bench runs once; settle_int1 runs on the drawn ring amplifier. A missed row
# lets the other crossings run and fails the target at the end.

CROSS_BENCHES := switch_tg_tb comparator_tb clockgen_tb
CROSS_AMP     := ringamp_op loopgain_int1 loopgain_int2

crossings: layout
	@status=0; \
	for bench in $(CROSS_BENCHES) settle_int1; do \
	    $(SIM) $(EXTRA) $$bench --corner ss_cold --at vdd=1.98 --out build/crossings/$$bench-ss198 || status=1; \
	    $(SIM) $(EXTRA) $$bench --corner ff_hot --at vdd=1.62 --out build/crossings/$$bench-ff162 || status=1; \
	    $(SIM) $(EXTRA) $$bench --corner tt_rc_high,tt_rc_low --out build/crossings/$$bench-rc || status=1; \
	done; \
	for bench in $(CROSS_AMP); do \
	    $(SIM) $(EXTRA) $$bench --corner ss_cold --schematic --at vdd=1.98 --at mode=0,1 --out build/crossings/$$bench-ss198 || status=1; \
	    $(SIM) $(EXTRA) $$bench --corner ff_hot --schematic --at vdd=1.62 --at mode=0,1 --out build/crossings/$$bench-ff162 || status=1; \
	    $(SIM) $(EXTRA) $$bench --corner tt_rc_high,tt_rc_low --schematic --at mode=0,1 --out build/crossings/$$bench-rc || status=1; \
	done; \
	exit $$status

# ==============================================================================
# Ring amplifier layout
# ==============================================================================

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits cleanly after a script error, so the target checks for the GDS.
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@$(MAGIC) layout/ringamp.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/ringamp.gds || { tail -20 build/layout/magic.log; exit 1; }

layout-picture: layout
	@klayout -zz -rd gds=build/layout/ringamp.gds -rd png=doc/ringamp_layout.png \
	    -r layout/picture.py

# ==============================================================================
# CI
# ==============================================================================

unit: sinc3-bench test-readout test-waveforms test-timing test-scripts test-flow-figures test-model

test-timing:
	@python3 -m unittest discover -s tests -p 'test_timing.py'

test-scripts:
	@python3 -m unittest discover -s tests -p 'test_agreement.py'
	@python3 -m unittest discover -s tests -p 'test_datasheet_table.py'
	@python3 -m unittest discover -s tests -p 'test_characterise.py'

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The open list is printed whole, the project's own rows with it, before the
# configurations are judged.
test: unit layout
	@echo "Open items (signoff/pending):"
	@awk '!/^#/ && NF' signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

clean:
	rm -rf build
