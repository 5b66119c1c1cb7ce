VENV = build/venv
PYTHON = $(VENV)/bin/python

.PHONY: all venv gmid test demo handover clean

all: gmid

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest matplotlib gdstk
	touch $@

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: tools/gmid.py | venv
	$(PYTHON) tools/gmid.py --out build/gmid

demo: extract
	signoff sim signoff/dialrange.toml demo --corner tt

handover: extract
	signoff sim signoff/dialrange.toml handover --corner tt,ss_cold,ff_hot

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# drawn mirror
VENV_PYTHON ?= build/venv/bin/python

.PHONY: layout layout-plot

layout: venv
	$(VENV_PYTHON) layout/mirror.py

layout-plot: layout
	$(VENV_PYTHON) tools/plot_layout.py --gds build/gds/mirror.gds --out doc/mirror_layout.png

# extracted mirror for the converter's benches, fingers merged
.PHONY: extract

extract: layout
	signoff extract signoff/mirror.toml mirror
	$(VENV_PYTHON) tools/merge_fingers.py build/extracted/mirror.spice build/extracted/mirror_merged.spice

# corner crossings and mismatch runs, outside CI
CROSSING_BENCHES = bias_block taps_block vhold_block mirror_trim timer_block whole
CROSSING_CORNERS = slow_cold_high_supply,fast_hot_low_supply,slow_passives_low,fast_passives_high

.PHONY: crossings crossings-doc

# A bench that misses or crashes must not stop the others, so the table shows every hole.
crossings: extract
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim -j 2 benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --out build/crossings/$$bench; \
	done; true
	$(MAKE) crossings-doc

crossings-doc:
	python3 tools/crossings.py --config benches/crossings.toml --runs build/crossings --out doc/crossings.md

MISMATCH_CORNERS = tt ss_cold
MISMATCH_SAMPLES = 8
# seeds run side by side in each corner
MISMATCH_JOBS ?= $(MISMATCH_SAMPLES)
# signoff takes no single sample, so a short trial runs two

.PHONY: mismatch mismatch-doc

# both corners at once, one thread a seed, without the band ends
mismatch: extract
	for corner in $(MISMATCH_CORNERS); do \
	  TRIM_WORKERS=1 TRIM_BAND_ENDS=0 signoff sim -j $(MISMATCH_JOBS) benches/mismatch.toml trim --corner $$corner --samples $(MISMATCH_SAMPLES) --out build/mismatch/$$corner & \
	done; wait; true
	$(MAKE) mismatch-doc

mismatch-doc:
	python3 tools/mismatch.py --config benches/mismatch.toml --runs build/mismatch --out doc/mismatch.md \
	  --corners $(MISMATCH_CORNERS) --least $(MISMATCH_SAMPLES)

# calibration logic: Icarus benches, and the OpenROAD flow on sky130hd
.PHONY: logic flow

logic:
	SIGNOFF_DIR=build/logic python3 benches/logic.py

flow:
	python3 flow/run.py

# overlap plot from a sign-off run's model bench folders
MODEL_RUNS ?= build/signoff/dialrange/spec/model

.PHONY: overlap-plot jitter-plot transfer-plot calibration-plot

overlap-plot: venv
	$(VENV_PYTHON) tools/plot_overlap.py $(MODEL_RUNS) --out doc/overlap.png

jitter-plot: venv
	$(VENV_PYTHON) tools/plot_jitter.py $(foreach corner,tt ss_cold ff_hot,$(corner)=$(MODEL_RUNS)/$(corner)/jitter.txt) \
	  --out doc/jitter.png

# transfer and calibration plots from a sign-off run's trim bench and the mismatch runs
TRIM_RUNS ?= build/signoff/dialrange/spec/trim

transfer-plot: venv
	$(VENV_PYTHON) tools/plot_transfer.py $(foreach corner,tt ss_cold ff_hot,$(corner)=$(TRIM_RUNS)/$(corner)/command.log) \
	  --out doc/transfer.png

calibration-plot: venv
	$(VENV_PYTHON) tools/plot_calibration.py $(foreach corner,tt ss_cold ff_hot,$(corner)=$(TRIM_RUNS)/$(corner)/command.log) \
	  --mismatch build/mismatch --out doc/calibration.png
