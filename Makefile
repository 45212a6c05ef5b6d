CONFIG := signoff/aurvo.toml
BENCH ?= idd
CORNER ?= tt
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup sim trim convert test signoff pending clean

all: test

$(VENV)/bin/pytest:
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet pytest

setup: $(VENV)/bin/pytest

spice/aurvo_dac.spice: scripts/gen_dac.py
	python3 scripts/gen_dac.py > $@

# one bench at one corner, e.g. make sim BENCH=transfer CORNER=ss_cold
sim: setup spice/aurvo_dac.spice
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

trim: setup spice/aurvo_dac.spice
	signoff sim $(CONFIG) trim --corner $(CORNER)

convert: setup spice/aurvo_dac.spice
	signoff sim $(CONFIG) convert --corner tt
	@grep -h "^code at" build/signoff/aurvo.sim.convert/spec/convert/tt/command.log

test: setup spice/aurvo_dac.spice
	$(VENV)/bin/pytest -q tests

signoff: setup spice/aurvo_dac.spice
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
