CONFIG := signoff/aurvo.toml
BENCH ?= idd
CORNER ?= tt
# the chopped-mode strap for trim and convert, e.g. make trim CHOP_EN=1
CHOP_EN ?= 0
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup sim trim convert test signoff pending crossings model-record plots characterise datasheet clean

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
	signoff sim $(CONFIG) trim --corner $(CORNER) --at chop_en=$(CHOP_EN)

# the slow-hot condition of the convert rows is left to the sign-off
convert: setup spice/aurvo_dac.spice layout
	rm -rf build/convert
	signoff sim $(CONFIG) convert --corner tt --at temp=27 --at chop_en=$(CHOP_EN) --samples 0 \
	    -j 1 --out build/convert
	@grep -h "^code at" build/convert/spec/convert/tt*/command.log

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
CROSSING_BENCHES := stability chop_settle swing_stability startup dac_ratio

crossings: setup spice/aurvo_dac.spice layout
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/crossings.toml $$bench -j 4 --out build/crossings/$$bench \
	        2>&1 | tee build/crossings_$$bench.log; \
	done

# the model's transfer at every corner and temperature, trimmed at 27 C; too long for CI,
# so the table goes into doc/model_record.rst, misses and all
RECORD_RUNS := $(foreach corner,tt ss_cold ff_hot,$(foreach temp,-40 27 85,$(corner)_$(temp)))

model-record: setup spice/aurvo_dac.spice layout
	rm -rf build/model_record
	printf '%s\n' $(RECORD_RUNS) | xargs -P 8 -I{} sh -c 'run={}; \
	    signoff sim $(CONFIG) model --corner $${run%_*} --at temp=$${run##*_} --at chop_en=0 --samples 0 -j 1 \
	        --out build/model_record/{} > build/model_record_{}.log 2>&1 || true'
	python3 scripts/model_record.py

# the datasheet's figures that the sign-off does not make: the mid-scale code's sensitivity to
# vdda and iref, and the input stage's noise estimate
characterise: setup spice/aurvo_dac.spice layout
	rm -rf build/characterise
	signoff sim $(CONFIG) sensitivity --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    --out build/characterise/sensitivity
	signoff sim $(CONFIG) input_noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    --out build/characterise/input_noise

# the datasheet's tables and plots from the last sign-off run of $(CONFIG) and characterise
datasheet: plots
	python3 scripts/datasheet_figures.py

# datasheet plots from the last sign-off run of $(CONFIG)
$(VENV)/.matplotlib: $(VENV)/bin/pytest
	PIP_NO_CACHE_DIR=1 $(VENV)/bin/pip install --quiet matplotlib
	touch $@

plots: $(VENV)/.matplotlib layout-png
	$(VENV)/bin/python scripts/datasheet_plots.py

clean:
	rm -rf build spec
