# tiltrim: simulation, tests and sign-off
PYTHON := .venv/bin/python
CONFIG := signoff/tiltrim.toml
CORNER ?= tt

.PHONY: all venv test sim drift tables sizes netlists trim signoff clean

all: test

venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the oscillator at one corner: frequency, current, dead time and a plot of RAMP and CLK
sim: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) osc --corner $(CORNER)
	$(PYTHON) -m tiltrim.plot build/signoff/tiltrim.sim.osc/spec/osc/$(CORNER)/osc.raw doc/osc_$(CORNER).png

# drift plot from the trim logs of the last whole sign-off
drift: venv
	$(PYTHON) doc/drift.py build/signoff/tiltrim/spec/trim doc/drift.png

tables: venv
	$(PYTHON) design/tables.py

sizes: tables
	$(PYTHON) design/size.py

# the two generated netlists
netlists:
	python3 ip/tiltrim_rnet.py
	python3 ip/tiltrim_caparray.py

trim: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) trim --corner $(CORNER)

signoff: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf build spec
