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

.PHONY: all netlists logic typical pytest signoff test crossings clean layout check-layout budget budget-runs model model-mismatch model-linearity flow plots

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

# ts_cal through the stock OpenROAD flow, into build/flow
flow:
	sh flow/run.sh

# ------------------------------------------------------------------------------
# Behavioural model of the core and trim DAC
# ------------------------------------------------------------------------------

MODEL_OSDI   := $(BUILD)/model/ts_sense_model.osdi
MODEL_FIT     = $(BUILD)/model/$(1)/spec/model/$(1)/model_fit.json
MODEL_SAMPLES = 1000
MODEL_SEED    = 1

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ts_sense_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >$(BUILD)/model/openvaf.log 2>&1 || { cat $(BUILD)/model/openvaf.log; exit 1; }

# The model bench at each corner named, two at a time, for its fit
MODEL_RUN = echo $(1) | tr ' ' '\n' | xargs -P 2 -I CORNER sh -c \
	'signoff sim -j 1 signoff/tsense.toml model --corner CORNER --out $(BUILD)/model/CORNER >$(BUILD)/model/CORNER.log 2>&1 \
	|| { echo "model bench failed at CORNER, see $(BUILD)/model/CORNER.log"; exit 1; }'

# Outside CI. 1,000 fixed-seed samples at typical, trimmed at 35 C through
# each sample's comparator offset, whose sigma comes from the cmp bench's
# 30-sample run. Results, failures too, in build/model/mismatch.txt.
model-mismatch: netlists layout model
	$(call MODEL_RUN,tt)
	signoff sim -j 2 signoff/tsense.toml cmp --corner tt --samples 30 --out $(BUILD)/model/cmp_samples >$(BUILD)/model/cmp_samples.log 2>&1 \
		|| { tail -5 $(BUILD)/model/cmp_samples.log; exit 1; }
	$(PYTHON) -m tsense.model_sweeps mismatch --fit $(call MODEL_FIT,tt) --cmp-runs $(BUILD)/model/cmp_samples \
		--samples $(MODEL_SAMPLES) --seed $(MODEL_SEED) --osdi $(CURDIR)/$(MODEL_OSDI) --work $(BUILD)/model/mismatch \
		--out $(BUILD)/model/mismatch.txt

# Outside CI. Every code at 0, 35 and 70 C at each corner, on that corner's
# fit. Results, failures too, in build/model/linearity.txt.
model-linearity: netlists layout model
	$(call MODEL_RUN,tt ss_cold ff_hot)
	$(PYTHON) -m tsense.model_sweeps linearity --fit tt=$(call MODEL_FIT,tt) --fit ss_cold=$(call MODEL_FIT,ss_cold) \
		--fit ff_hot=$(call MODEL_FIT,ff_hot) --osdi $(CURDIR)/$(MODEL_OSDI) --work $(BUILD)/model/linearity \
		--out $(BUILD)/model/linearity.txt

# ------------------------------------------------------------------------------
# Whole circuit at typical
# ------------------------------------------------------------------------------

typical: netlists logic layout
	signoff sim signoff/tsense.toml calibrate --corner tt >$(BUILD)/typical.log 2>&1 || { tail -20 $(BUILD)/typical.log; exit 1; }
	@echo; echo "Whole circuit at typical, trimmed by ts_cal at 35 C (extracted ts_sense):"; echo
	@cat $(BUILD)/signoff/tsense.sim.calibrate/spec/calibrate/tt_temp_35/summary.txt

# ------------------------------------------------------------------------------
# Layout of ts_sense
# ------------------------------------------------------------------------------

STRESS_REPORT  := $(BUILD)/gds/ts_sense_stress.txt
STRESS_NETLIST := $(BUILD)/stress/ts_sense.spice
SENSE_SCHEMATIC := spice/ts_sense.spice $(BUILD)/xschem/ts_bias.spice $(BUILD)/xschem/ts_core.spice

# The GDS, the stress report and Magic's extraction with SA and SB are written
# whatever the report says, so that a planted layout fault reaches the
# benches. An extraction that does not match the schematic leaves no
# annotated netlist, and the sign-off then fails on it.
layout: netlists
	@mkdir -p $(BUILD)/gds
	cd $(BUILD)/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		$(CURDIR)/layout/ts_sense.tcl $(CURDIR)/$(BUILD)/gds/ts_sense.gds >ts_sense.log 2>&1 </dev/null \
		|| { tail -20 ts_sense.log; exit 1; }
	@test -s $(BUILD)/gds/ts_sense.gds || { tail -20 $(BUILD)/gds/ts_sense.log; exit 1; }
	@cat $(BUILD)/gds/ts_sense_pockets.txt
	@grep -E '^(pair|box|drc) ' $(STRESS_REPORT)
	@rm -f $(STRESS_NETLIST)
	@signoff extract -D stress_netlist= --out $(BUILD)/signoff/ts_sense.magic --to $(BUILD)/magic \
		signoff/ts_sense.toml ts_sense >$(BUILD)/gds/extract.log 2>&1 \
	&& $(PYTHON) -m tsense.stress annotate --report $(STRESS_REPORT) --extracted $(BUILD)/magic/ts_sense.spice \
		--schematic $(SENSE_SCHEMATIC) --out $(STRESS_NETLIST) >>$(BUILD)/gds/extract.log 2>&1 \
	|| echo "no annotated extraction of ts_sense: $$(tail -1 $(BUILD)/gds/extract.log)"

# stress means, centroids and DRC count of the drawn ts_sense
check-layout: layout
	$(PYTHON) -m tsense.stress check --report $(STRESS_REPORT) --netlist $(STRESS_NETLIST)

# ------------------------------------------------------------------------------
# Error budget against the runs that check it
# ------------------------------------------------------------------------------

budget:
	$(PYTHON) -m tsense.budget

# the runs that the budget reads, two at a time
budget-runs: netlists layout
	$(PYTHON) -m tsense.budget --commands | xargs -P 2 -I COMMAND sh -c 'COMMAND >/dev/null 2>&1 || { echo "failed: COMMAND"; exit 1; }'

# ------------------------------------------------------------------------------
# Datasheet plots, from the last sign-off run and model mismatch sweep
# ------------------------------------------------------------------------------

plots:
	$(PYTHON) doc/plot_datasheet.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists logic layout model
	@$(PYTHON) -m tsense.cosim icarus
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; sed 's/^/  /' signoff/pending; exit $$status

test: pytest check-layout signoff

# ------------------------------------------------------------------------------
# Crossed corners, outside CI
# ------------------------------------------------------------------------------

# One bench at one corner a run, three runs at a time. The trim bench leaves
# its mismatch rows out. Each run's command, exit status and printout go into
# build/crossings.txt, and the target fails if any run failed.
crossings: netlists layout
	@rm -rf $(BUILD)/crossings && mkdir -p $(BUILD)/crossings
	@for bench in trim startup loop cmp dac core wake sleep; do \
	  for corner in ss_cold ff_hot_low ff_hot_rc_high ss_cold_rc_low sf_cold fs_cold; do \
	    echo $$bench $$corner; \
	  done; \
	done | xargs -P 3 -n 2 sh -c ' \
	  run=$(BUILD)/crossings/$$0.$$1; \
	  command="signoff sim -j 1 benches/crossings.toml $$0 --corner $$1 --out $$run"; \
	  [ $$0 = trim ] && command="$$command --samples 0"; \
	  $$command >$$run.log 2>&1; status=$$?; \
	  { echo "$$ $$command"; echo "exit $$status"; cat $$run.log; echo; } >$$run.record; \
	  echo "$$0 at $$1: exit $$status"'
	@status=0; for record in $(BUILD)/crossings/*.record; do \
	  cat $$record; grep -qx 'exit 0' $$record || status=1; \
	done >$(BUILD)/crossings.txt; \
	echo "Records in $(BUILD)/crossings.txt"; exit $$status

clean:
	rm -rf $(BUILD)
