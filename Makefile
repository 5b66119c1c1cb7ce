PYTHON ?= python3

.PHONY: all gmid test demo handover clean

all: gmid

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

demo:
	signoff sim signoff/dialrange.toml demo --corner tt

handover:
	signoff sim signoff/dialrange.toml handover --corner tt,ss_cold,ff_hot

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
