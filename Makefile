CORNER ?= tt
SEEDS ?= 20
VENV := build/venv
PYTHON := $(VENV)/bin/python
# signoff runs the benches' post commands as python3: the environment's bin comes first on PATH
WITH_VENV := PATH=$(abspath $(VENV))/bin:$$PATH
CONFIG := signoff/gopmix.toml

.PHONY: all osdi venv test sim mixer-counts mc noise gmid sizes benches blocks-mc comparator-groups crossings plots layout layout-figure lu_b extract flow model model-records model-plots model-calibration results datasheet clean

all: cosim test

-include rtl/logic.mk

# verilog-a model, compiled from source
OSDI := build/veriloga/gopmix.osdi

osdi: $(OSDI)

$(OSDI): veriloga/gopmix.va
	mkdir -p $(dir $@)
	openvaf $< -o $@ > $(dir $@)openvaf.log 2>&1 || { cat $(dir $@)openvaf.log; exit 1; }

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

sim: cosim layout $(OSDI) $(VENV)/installed
	$(WITH_VENV) signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0

# one mixer run on one thread with ngspice's counts by phase and by event (measure/time_split.py)
mixer-counts: cosim layout $(OSDI) $(VENV)/installed
	rm -rf build/mixer-counts/$(CORNER)
	$(WITH_VENV) signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0 --out build/mixer-counts/$(CORNER)
	$(PYTHON) -m measure.time_split build/mixer-counts/$(CORNER)/spec/mixer/$(CORNER)

mc: cosim layout $(OSDI) $(VENV)/installed
	$(WITH_VENV) signoff sim $(CONFIG) mixer --corner $(CORNER) --samples $(SEEDS)

noise: layout $(OSDI) $(VENV)/installed
	$(WITH_VENV) signoff sim $(CONFIG) noise --corner $(CORNER)

benches: cosim layout $(OSDI) $(VENV)/installed
	for bench in core load_ac rhigh_noise trim_dac lo_buffer comparator comparator_kick cal_sar; do \
	  $(WITH_VENV) signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# block benches over seeds at every corner
BLOCK_BENCHES ?= comparator comparator_kick trim_dac lo_buffer
BLOCK_CORNERS ?= tt ss ff
JOBS ?= 2

blocks-mc: layout $(OSDI) $(VENV)/installed
	for bench in $(BLOCK_BENCHES); do for corner in $(BLOCK_CORNERS); do \
	  $(WITH_VENV) signoff sim $(CONFIG) $$bench --corner $$corner --samples $(SEEDS) -j $(JOBS) \
	    --out build/blocks-mc/$$bench-$$corner || exit 1; done; done

# crossings outside the sign-off corners, never run by CI
CROSSINGS := crossings/crossings.toml
CROSSING_CORNERS := ff_hot_low_bcs,ff_hot_low_wcs,ss_cold_low_bcs,ss_hot_low_wcs

crossings: layout cosim $(VENV)/installed
	$(WITH_VENV) signoff sim $(CROSSINGS) mixer noise core --corner $(CROSSING_CORNERS) -j $(JOBS) \
	  --out build/crossings/corners
	$(WITH_VENV) signoff sim $(CROSSINGS) mixer_late_lo --corner ss -j $(JOBS) \
	  --out build/crossings/late_lo
	$(WITH_VENV) signoff sim $(CROSSINGS) comparator comparator_kick trim_dac lo_buffer \
	  --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/blocks

# the comparator's offset with mismatch on one device group at a time, never run by CI
GROUPS_CONFIG := groups/comparator_groups.toml
GROUP_CORNERS ?= tt,ss,ff
GROUPS_OUT ?= build/comparator-groups

comparator-groups: $(VENV)/installed
	$(WITH_VENV) signoff sim $(GROUPS_CONFIG) comparator_groups --corner $(GROUP_CORNERS) --samples $(SEEDS) \
	  -j $(JOBS) --out $(GROUPS_OUT)

gmid: $(VENV)/installed
	$(PYTHON) sizing/gmid.py --corner $(CORNER)

sizes: $(VENV)/installed
	$(PYTHON) sizing/core.py
	$(PYTHON) sizing/periphery.py

layout: $(VENV)/installed
	$(PYTHON) layout/gilbert_core.py

layout-figure:
	klayout -zz -r layout/figure.py -rd gds=build/gds/gilbert_core.gds -rd png=doc/figures/gilbert_core_layout.png

lu_b: $(VENV)/installed
	$(PYTHON) layout/lu_b.py build/gds/gilbert_core.gds

extract: layout cosim $(OSDI) $(VENV)/installed
	signoff extract signoff/gilbert_core.toml
	$(WITH_VENV) signoff sim signoff/gilbert_core.toml core --corner $(CORNER)
	$(WITH_VENV) signoff sim $(CONFIG) mixer --corner $(CORNER) --samples 0

# model fitted afresh at one corner, then its long records
MODEL_RUN = build/model/$(CORNER)

model: layout $(OSDI) $(VENV)/installed
	$(WITH_VENV) signoff sim $(CONFIG) model --corner $(CORNER) --out $(MODEL_RUN)

model-records: model
	$(WITH_VENV) python3 benches/model_records.py --run $(MODEL_RUN)/spec/model/$(CORNER) \
	  --corner $(CORNER) --out build/model-records/$(CORNER)

model-plots: $(VENV)/installed
	$(PYTHON) -m measure.model_plots --records build/model-records --runs build/model --out doc/figures

# datasheet from the committed results; make results renews them after a sign-off run
SIGNOFF_BUILD ?= build/signoff

results: $(VENV)/installed
	$(PYTHON) -m measure.results $(SIGNOFF_BUILD)

datasheet: $(VENV)/installed
	$(PYTHON) -m measure.datasheet

flow:
	python3 flow/flow.py

# calibration over the whole trim range in 0.1 mV steps, against the model that the logic bench
# fits at tt, never run by CI
CALIBRATION_RUN := build/model-calibration

model-calibration: cosim layout $(OSDI) $(VENV)/installed
	$(WITH_VENV) signoff sim $(CONFIG) logic --corner tt --out $(CALIBRATION_RUN)/bench
	SIGNOFF_DIR=$(abspath $(CALIBRATION_RUN)/sweep) $(PYTHON) benches/logic.py \
	  --sweep-only $(CALIBRATION_RUN)/bench/spec/logic/tt/model.json --step-mv 0.1 --parts 4 \
	  --record $(CALIBRATION_RUN)/residual.dat --plot doc/figures/calibration_residual.png


clean:
	rm -rf build

plots: $(VENV)/installed
	$(PYTHON) -m measure.plots build/signoff/gopmix/spec/mixer/tt/mixer.dat \
	  --label "extracted core, tt, nominal matching" --out doc/figures
