PYTHON ?= python3

.PHONY: all gmid test clean

all: gmid

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: tools/gmid.py
	$(PYTHON) tools/gmid.py --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
