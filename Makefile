# ==============================================================================
# Makefile  -  TS1 temperature sensor build and test
# ==============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD    := build
LEAVES   := ts_bias ts_core ts_dac ts_buf ts_cmp
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic typical pytest signoff test clean

all: netlists logic typical

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.xschem.log 2>&1
	@test -s $@ || { cat $(@D)/$*.xschem.log; exit 1; }

# ------------------------------------------------------------------------------
# Trim logic
# ------------------------------------------------------------------------------

logic:
	bash benches/logic/run.sh

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------

typical: netlists logic
	signoff sim signoff/tsense.toml calibrate --corner tt --schematic >$(BUILD)/typical.log 2>&1 || { tail -20 $(BUILD)/typical.log; exit 1; }
	@echo; echo "Whole circuit at typical, trimmed by ts_cal at 35 C (schematic):"; echo
	@cat $(BUILD)/signoff/tsense.sim.calibrate/spec/calibrate/tt_temp_35/summary.txt

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists logic
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf $(BUILD)
