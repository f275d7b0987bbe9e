# dahchord: targets name outcomes; each recipe calls one script or command.
# The sign-off command `signoff` and ngspice come with the machine; `make setup` installs the rest.
VENV   := build/venv
PY     := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup tables channel lane blocks test check

setup: $(VENV)/.installed build/kitcells/bench.sp

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Run-time copies of the kit cells that the block benches use (not committed).
build/kitcells/bench.sp: $(VENV)/.installed dahchord/kitcells.py
	$(PY) -m dahchord.kitcells $@ $(shell cat benches/kitcells.txt)

tables: build/tables/summary.md

build/tables/summary.md: $(VENV)/.installed dahchord/tables.py dahchord/kitcells.py signoff/lane.limits.toml
	$(PY) -m dahchord.tables --out build/tables

channel: setup
	$(PY) -m dahchord.channel --write channel/chan8.sp

lane: setup
	signoff sim signoff/lane.toml lane --corner tt

blocks: setup
	signoff sim signoff/lane.toml blocks --corner tt

test: setup
	$(PY) -m pytest -q tests

check: setup
	bash .ci/check
