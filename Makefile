PYTHON := .venv/bin/python

.PHONY: setup build channels test lane lane-short plots clean

setup: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

build: setup channels

channels: setup
	$(PYTHON) -m model.photodiode --check

test: setup
	$(PYTHON) -m pytest -q

lane: setup
	signoff sim signoff/lane.toml lane --corner typ

lane-short: setup
	signoff sim signoff/lane.toml lane_short --corner typ

clean:
	rm -rf build
