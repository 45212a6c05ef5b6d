CONFIG := signoff/aurvo.toml
BENCH ?= idd
CORNER ?= tt
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup sim trim convert test signoff pending crossings clean

all: test

LAYOUTS := build/layout/aurvo_dac.gds build/layout/aurvo_ring.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUTS)

# magic stays at its prompt after a script error, so stdin is closed and the
# target is checked afterwards
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/aurvo_dac.gds: spice/aurvo_dac.spice
build/layout/aurvo_ring.gds: spice/aurvo_ring.spice spice/aurvo_delay_cell.spice spice/aurvo_replica.spice

layout-png: $(LAYOUTS:build/layout/%.gds=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	python3 scripts/layout_png.py $< $@

$(VENV)/bin/pytest:
	/usr/bin/python3 -m venv --system-site-packages $(VENV)
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet pytest

setup: $(VENV)/bin/pytest

spice/aurvo_dac.spice: scripts/gen_dac.py
	python3 scripts/gen_dac.py > $@

# one bench at one corner, e.g. make sim BENCH=transfer CORNER=ss_cold
sim: setup spice/aurvo_dac.spice layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

trim: setup spice/aurvo_dac.spice layout
	signoff sim $(CONFIG) trim --corner $(CORNER)

convert: setup spice/aurvo_dac.spice layout
	signoff sim $(CONFIG) convert --corner tt
	@grep -h "^code at" build/signoff/aurvo.sim.convert/spec/convert/tt/command.log

test: setup spice/aurvo_dac.spice
	$(VENV)/bin/pytest -q tests

signoff: setup spice/aurvo_dac.spice layout
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; \
	done

pending:
	@cat signoff/pending

# each block's shortest bench once at the crossings of the specification's ranges,
# outside CI; the results go into the design notes
CROSSING_BENCHES := stability swing_stability startup dac_ratio

crossings: setup spice/aurvo_dac.spice layout
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/crossings.toml $$bench -j 4 --out build/crossings/$$bench \
	        2>&1 | tee build/crossings_$$bench.log; \
	done

clean:
	rm -rf build spec
