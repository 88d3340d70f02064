PYTHON := .venv/bin/python

.PHONY: setup build channels test lane lane-short plots params clean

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

.PHONY: logic
logic: setup
	$(PYTHON) benches/logic/bench.py logic
	$(PYTHON) benches/logic/bench.py reset

.PHONY: crossed
crossed:
	signoff run -j 2 crossed/crossed.toml

params: setup
	mkdir -p model/corners
	for corner in typ slow fast; do \
		signoff sim signoff/lane.toml model --corner $$corner; \
		for channel in long short; do \
			cp build/signoff/lane.sim.model/spec/model/$$corner/$${corner}_$$channel.json model/corners/ || exit 1; \
		done; \
	done

clean:
	rm -rf build
