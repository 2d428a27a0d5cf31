CORNER ?= tt
SEEDS ?= 20
PYTHON ?= python3
CONFIG := signoff/gopmix.toml

.PHONY: all test sim mc noise gmid sizes benches plots layout extract model datasheet clean

all: cosim test

-include rtl/logic.mk

test:
	$(PYTHON) -m pytest -q tests

sim: cosim
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0

mc: cosim
	signoff sim $(CONFIG) mixer --corner $(CORNER) --samples $(SEEDS)

noise:
	signoff sim $(CONFIG) noise --corner $(CORNER)

benches: cosim
	for bench in core load_ac rhigh_noise trim_dac lo_buffer comparator cal_sar; do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

gmid:
	$(PYTHON) sizing/gmid.py --corner $(CORNER)

sizes:
	$(PYTHON) sizing/core.py
	$(PYTHON) sizing/periphery.py

layout extract model datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build

plots:
	$(PYTHON) -m gopmix.plots build/signoff/gopmix/spec/mixer/tt/mixer.dat \
	  --label "schematic, tt, nominal matching" --out doc/figures
