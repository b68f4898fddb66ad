# Python environment for the measurement code and plots
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/sample_hold.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup test pytest blocks signoff spectrum sim clean

all: test

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

# Each test stage prints its own time: $(call timed,NAME,COMMAND)
timed = @start=$$(date +%s); $(2); status=$$?; \
	echo "=== stage $(1) took $$(( $$(date +%s) - start )) s"; exit $$status

pytest: setup
	$(call timed,pytest,$(PYTHON) -m pytest -q)

# Block benches of the design review (switches, stress, OTA, reference, phases) at every corner
blocks: setup
	$(call timed,blocks,PATH=$(CURDIR)/$(VENV)/bin:$$PATH benches/blocks.sh)

# Whole sign-off run, every bench at every corner of the limits
signoff: setup
	$(call timed,signoff,PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG))

test: pytest blocks signoff

# Main job: whole circuit at tt, SFDR and its spectrum plot
spectrum: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) sfdr --corner tt
	PYTHONPATH=$(CURDIR) $(PYTHON) doc/plots/spectrum.py build/signoff/sample_hold.sim.sfdr/spec/sfdr/tt/sfdr.txt doc/plots/spectrum_tt.png

# One bench at one corner while designing: make sim BENCH=function CORNER=tt
BENCH ?= function
CORNER ?= tt
sim: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
