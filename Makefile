# Python environment for the measurement code and plots
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/sample_hold.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
comma := ,
SHELL := /bin/bash

.PHONY: FORCE control all setup layout extracted layout-plot settling-plot test pytest blocks signoff run-times spectrum sim crossed fullscale mismatch-corners sfdr-sample release spread flow agreement-plot clean

all: test

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

# Drawn core, built from its script; the GDS is never committed
GDS := build/layout/core.gds
$(GDS): layout/core.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/core.py $@

layout: $(GDS)

# Extracted core for the whole-circuit benches, fingers merged
EXTRACTED := build/extracted/core_merged.spice
$(EXTRACTED): $(GDS) layout/merge_parallel.py $(wildcard design/*.sp)
	signoff extract signoff/core.toml core
	python3 layout/merge_parallel.py build/extracted/core.spice $@

extracted: $(EXTRACTED)

# Control gates on the kit's standard cells, for the function deck; never committed.
# READY_PERIODS defaults to the RTL's own value, which the logic bench checks.
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
READY_PERIODS ?= $(shell sed -n 's/.*parameter int READY_PERIODS = \([0-9]*\).*/\1/p' rtl/control.sv)
CONTROL_SPICE := build/control/control.sp

build/control/ready_periods: FORCE
	@mkdir -p $(dir $@)
	@echo $(READY_PERIODS) | cmp -s - $@ || echo $(READY_PERIODS) > $@

$(CONTROL_SPICE): rtl/control.sv synth/gates.py build/control/ready_periods
	python3 synth/gates.py rtl/control.sv $@ --ready-periods $(READY_PERIODS) \
		--liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		--kit-spice $(STDCELL)/spice/sg13g2_stdcell.spice

control: $(CONTROL_SPICE)

# Layout picture for the datasheet
layout-plot: layout
	$(PYTHON_EXE) doc/plots/layout.py $(GDS) doc/plots/layout.png

# Settling error against time from a settling run: make settling-plot TABLE=.../settling.txt
settling-plot: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/settling.py $(TABLE) doc/plots/settling_ss_hot.png

# Each test stage prints its own time: $(call timed,NAME,COMMAND)
timed = @start=$$(date +%s); $(2); status=$$?; \
	echo "=== stage $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

pytest: setup
	$(call timed,pytest,$(PYTHON) -m pytest -q)

# Block benches of the design review (switches, stress, OTA, reference, phases) at every corner
blocks: setup extracted control
	$(call timed,blocks,PATH=$(CURDIR)/$(VENV)/bin:$$PATH benches/blocks.sh)

# Whole sign-off run of each configuration, timed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
signoff-%: setup extracted control
	$(call timed,signoff signoff/$*.toml,PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/$*.toml)

signoff: $(SIGNOFF_RUNS)

# Wall time of every bench run that the sign-off runs left, summed by bench
RUN_BUDGET := 400
run-times: setup
	$(PYTHON) -m measure.run_times $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) build/blocks/runs --budget $(RUN_BUDGET)

# The block benches and the short core configuration wait until the long configuration has started
# its agreement run, the last long run that signoff queues, and fill the cores that its tail leaves
# idle. Each log is printed when its run ends.
LONG_CONFIG := sample_hold
SHORT_RUNS := blocks $(filter-out signoff-$(LONG_CONFIG),$(SIGNOFF_RUNS))
test: pytest extracted control
	@mkdir -p build/logs; status=0; \
	$(MAKE) --no-print-directory signoff-$(LONG_CONFIG) > build/logs/$(LONG_CONFIG).log 2>&1 & long=$$!; \
	while kill -0 $$long 2>/dev/null && [ ! -d build/signoff/$(LONG_CONFIG)/spec/agreement ]; do sleep 10; done; \
	$(MAKE) --no-print-directory -j 2 --output-sync=target $(SHORT_RUNS) || status=1; \
	wait $$long || status=1; cat build/logs/$(LONG_CONFIG).log; \
	$(MAKE) --no-print-directory run-times || status=1; exit $$status

# The sfdr bench's record, as its post command reads it
SFDR_RECORD := --skip 6 --cycles 31 --length 128

# Main job: whole circuit on the extracted core, SFDR and its spectrum plot at one corner
# (make spectrum CORNER=ss_hot writes doc/plots/spectrum_ss_hot.png)
spectrum: setup extracted control
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) sfdr --corner $(CORNER) --out build/runs/spectrum_$(CORNER)
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/spectrum.py $(SFDR_RECORD) --title "sfdr bench, extracted core, $(CORNER)" \
		build/runs/spectrum_$(CORNER)/spec/sfdr/$(CORNER)/sfdr.txt doc/plots/spectrum_$(CORNER).png

# One bench at one corner while designing: make sim BENCH=function CORNER=tt
BENCH ?= function
CORNER ?= tt
sim: setup extracted control
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# RUNS OUTSIDE CI
# Longer sweeps whose results the datasheet records. Each leaves its log in build/runs.
EXTRA := benches/crossed.toml
JOBS ?= 8
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,sf_cold,sf_hot,fs_cold,fs_hot,ss_hot_xp,ss_cold_xp,ff_cold_xp
BLOCK_BENCHES := switch_ron bootstrap_stress ota_gain ota_loop reference_settle channel_track phase_timing
run = @set -o pipefail; mkdir -p build/runs; PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(1) -j $(JOBS) --out build/runs/$(2) \
	2>&1 | tee build/runs/$(2).log

# Each block's shortest bench at the crossed corners
crossed: setup extracted control
	$(call run,$(EXTRA) $(BLOCK_BENCHES) --corner $(CROSSED_CORNERS),crossed)

# Full-scale input (1.0 Vpp) at the slow corners
fullscale: setup extracted control
	$(call run,$(CONFIG) sfdr --corner ss_hot$(comma)ss_cold --at amplitude=0.5,fullscale)

# Image spur, offset difference and skew with 20 samples at the other locked corners
mismatch-corners: setup extracted control
	$(call run,$(EXTRA) mismatch --corner ss_hot$(comma)ss_cold$(comma)ff_cold --samples 20,mismatch_corners)

# Model against the extracted core at tt, and both spectra (about 33 CPU minutes)
agreement-plot: setup extracted
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) agreement --corner tt --out build/runs/agreement
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/agreement.py $(SFDR_RECORD) build/runs/agreement/spec/agreement/tt doc/plots/agreement_tt.png

# Control logic through the kit's OpenROAD flow at its slow and fast corners, work in build/flow/orfs
flow:
	$(call timed,flow,bash flow/run.sh)

# First valid sample after an early and a late divider release at the slowest start-up corner
release: setup extracted control
	$(call run,$(EXTRA) release --corner ss_cold,release)

# Numerical spread of the whole-circuit figures: the decks of REVISION as they are, with the maximum
# step halved, and with reltol divided by ten (about 11 CPU hours, 2 hours on 8 cores)
REVISION ?= HEAD
SPREAD_JOBS := "sfdr settling function --corner tt,ss_hot --samples 0:main" \
	"mismatch --corner tt,ss_hot --samples 2:mismatch" "stability startup --corner tt --samples 0:tt" \
	"noise --corner ss_hot --samples 0:noise"
spread: setup extracted control
	python3 benches/spread.py build/spread --revision $(REVISION)
	@set -o pipefail; mkdir -p build/runs; for variant in base tmax reltol; do for job in $(SPREAD_JOBS); do \
		name=spread_$${variant}_$${job##*:}; \
		PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim build/spread/$$variant.toml $${job%:*} -j $(JOBS) \
			--out build/runs/$$name 2>&1 | tee build/runs/$$name.log || exit 1; \
	done; done

# The sfdr bench with mismatch samples 1 to SAMPLE at tt; sample SAMPLE is the one read
sfdr-sample: setup extracted control
	@test -n "$(SAMPLE)" || { echo "give the worst mismatch sample: make sfdr-sample SAMPLE=N"; exit 1; }
	$(call run,$(EXTRA) sfdr --corner tt --samples $(SAMPLE),sfdr_sample)

clean:
	rm -rf build
