PYTHON ?= .venv/bin/python

.PHONY: all build channels test lane lane-short clean

all: build

build: channels
	mkdir -p build

channels:
	$(PYTHON) -m model.photodiode --check

test:
	$(PYTHON) -m pytest -q

lane:
	signoff sim signoff/lane.toml lane --corner typ

lane-short:
	signoff sim signoff/lane.toml lane_short --corner typ

clean:
	rm -rf build
