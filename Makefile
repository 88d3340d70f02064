PYTHON := .venv/bin/python

.PHONY: system setup build layout layout-png channels test lane lane-short pi-steps logic search-curves search-spread flow flow-png din-delays crossed params clean

# apt only where a package is missing, so that a set-up machine needs no root
system:
	@command -v iverilog > /dev/null && python3 -c "import ensurepip" 2> /dev/null || \
		(apt-get update -qq && apt-get install -y -qq --no-install-recommends python3-venv iverilog > /dev/null)

setup: system .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

build: setup channels layout

# IHP's PCells run only inside KLayout, with the kit's macros on its path
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT) -r layout/tia.py

layout-png: layout
	$(KLAYOUT) -r layout/png.py

channels: setup
	$(PYTHON) -m model.photodiode --check

test: setup
	$(PYTHON) -m pytest -q

lane: setup layout
	signoff sim signoff/lane.toml lane --corner typ

lane-short: setup layout
	signoff sim sweeps/sweeps.toml lane_short --corner typ

pi-steps: setup layout
	signoff sim signoff/lane.toml pi_steps --corner slow

logic: setup
	$(PYTHON) benches/logic/bench.py logic
	$(PYTHON) benches/logic/bench.py reset

search-curves: setup
	for curve in typ_long slow_long fast_long typ_short slow_short; do \
		$(PYTHON) benches/logic/search_curves.py model/corners/$$curve.json 32 tests/cases/search_curve_$$curve.json || exit 1; \
	done

search-spread: setup
	$(PYTHON) benches/logic/search_spread.py

flow: setup
	$(PYTHON) -m flow.bench

flow-png: setup
	test -f build/flow/results/ihp-sg13g2/lane_logic/base/6_final.gds || $(MAKE) flow
	$(KLAYOUT) -r flow/png.py

din-delays: setup
	$(PYTHON) -m flow.din_delays

crossed: setup layout
	signoff run -j 2 crossed/crossed.toml

params: setup layout
	mkdir -p model/corners
	for corner in typ slow fast; do \
		signoff sim signoff/lane.toml model --corner $$corner; \
		for channel in long short; do \
			cp build/signoff/lane.sim.model/spec/model/$$corner/$${corner}_$$channel.json model/corners/ || exit 1; \
		done; \
	done

clean:
	rm -rf build
