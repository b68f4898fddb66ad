# Python environment for the measurement code and plots
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/sample_hold.toml

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all setup test pytest signoff spectrum sim clean

all: test

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

pytest: setup
	$(PYTHON) -m pytest -q

# Whole sign-off run, every bench at every corner of the limits
signoff: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

test: pytest signoff

# Main job: whole circuit at tt, SFDR and its spectrum plot
spectrum: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) sfdr --corner tt
	$(PYTHON) doc/plots/spectrum.py build/signoff/sample_hold.sim.sfdr/spec/sfdr/tt/sfdr.txt doc/plots/spectrum_tt.png

# One bench at one corner while designing: make sim BENCH=function CORNER=tt
BENCH ?= function
CORNER ?= tt
sim: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
