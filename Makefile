# tiltrim: simulation, tests and sign-off
PYTHON := .venv/bin/python
CONFIG := signoff/tiltrim.toml
CORNER ?= tt

.PHONY: all venv test layout rules picture sim plots tables sizes netlists trim carry crossings steady trim-split dies leak-paths sar-cosim signoff clean

all: test

venv: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

# the drawn core, one GDS a block, in build/gds
layout: venv
	$(PYTHON) layout/draw.py

# LU.b and the wide-line spaces on the drawn core
rules: layout
	$(PYTHON) layout/rules.py $(addprefix build/gds/,$(addsuffix .gds,tiltrim_ota tiltrim_comparator tiltrim_mirror tiltrim_rnet tiltrim_caparray))

# picture of the drawn core
picture: layout
	$(PYTHON) layout/picture.py doc/core.png

# the oscillator at one corner: frequency, current, dead time and a plot of RAMP and CLK
sim: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) osc --corner $(CORNER)
	$(PYTHON) -m tiltrim.plot build/signoff/tiltrim.sim.osc/spec/osc/$(CORNER)/osc.raw doc/osc_$(CORNER).png

# datasheet plots from the benches of the last whole sign-off
SPEC := build/signoff/tiltrim/spec
plots: venv
	$(PYTHON) doc/curves.py drift $(SPEC)/trim doc/drift.png
	$(PYTHON) doc/curves.py supply $(SPEC)/supply doc/supply.png
	$(PYTHON) doc/curves.py startup $(SPEC)/startup doc/startup.png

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

# the oscillator's period across FC's carries 31 to 32 and 63 to 64
carry: venv layout
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim $(CONFIG) carry --corner $(CORNER)

# each block's shortest bench at the corners beyond the three of the sign-off
# The benches run side by side, each over the corners in turn, because two
# runs of one bench share a folder. The headroom and rnet benches read device
# operating points, which only the schematic keeps.
CROSSINGS := ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_low tt_rwcs_cbcs tt_rbcs_cwcs
CROSSING_BENCHES := rnet rnet_switch caparray comparator mirror v2i disabled osc headroom
crossings: venv layout
	mkdir -p build/crossings
	status=0; $(MAKE) -k -j4 $(addprefix crossing-,$(CROSSING_BENCHES)) || status=1; \
	cat $(addprefix build/crossings/,$(addsuffix .log,$(CROSSING_BENCHES))) > build/crossings.log; \
	grep -h "^[a-z_0-9]* [a-z_0-9]*: \|failed" build/crossings.log; exit $$status

crossing-%:
	: > build/crossings/$*.log
	status=0; for corner in $(CROSSINGS); do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml $* --corner $$corner --samples 0 \
	    $(if $(filter headroom rnet,$*),--schematic) >> build/crossings/$*.log 2>&1 \
	    || { echo "$* at $$corner failed" >> build/crossings/$*.log; status=1; }; \
	done; exit $$status

# 1.5 ms at the fast corner's trimmed codes, against the trim bench's window
STEADY_CODES ?= 0,5,3,14
steady: venv layout
	mkdir -p build
	TILTRIM_CODES=$(STEADY_CODES) PATH=$(CURDIR)/.venv/bin:$$PATH \
	  signoff sim benches/crossings.toml steady --corner fast --samples 0 > build/steady.log 2>&1; \
	  status=$$?; cat build/steady.log; exit $$status

# the trim on dies whose rsil and rhigh moved apart
trim-split: venv
	mkdir -p build && : > build/trim-split.log
	status=0; for corner in tt_split_rsil_high tt_split_rhigh_high; do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml trim --corner $$corner --samples 0 \
	    >> build/trim-split.log 2>&1 || { echo "trim at $$corner failed" >> build/trim-split.log; status=1; }; \
	done; cat build/trim-split.log; exit $$status

# the trim at ff with wcs passives and 1.2 V, which the ranges allow
trim-crossing: venv
	mkdir -p build
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml trim --corner ff_wcs --samples 0 \
	  > build/trim-crossing.log 2>&1; status=$$?; cat build/trim-crossing.log; exit $$status

# RAMP leakage path by path at the fast corner, on the schematic
leak-paths: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml rampleak_paths --corner fast --schematic --samples 0

# the SAR in Icarus counting the transistor oscillator's CLK at typical
# Its window is 2^9 tester cycles, and only the edge at its closing end may
# land on the other side, so the count may differ from CLK's by one.
sar-cosim: venv layout
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s sar_cosim -o build/cosim/sar_cosim.vvp rtl/tiltrim_trim.sv tests/logic/sar_cosim.sv
	PATH=$(CURDIR)/.venv/bin:$$PATH time -o build/sar-cosim.time -f "sar-cosim: CPU %U s user, %S s system, %e s elapsed" \
	  signoff sim benches/crossings.toml sar_cosim --corner tt --samples 0 > build/sar-cosim.log 2>&1; \
	  status=$$?; cat build/sar-cosim.log build/sar-cosim.time; test $$status -eq 0 || exit $$status; \
	  difference=$$(sed -n 's/.* edge_difference=\([-+.0-9e]*\).*/\1/p' build/sar-cosim.log); \
	  test -n "$$difference" || { echo "sar-cosim: no edge_difference printed"; exit 1; }; \
	  awk -v difference="$$difference" 'BEGIN { exit !(difference >= -1 && difference <= 1) }' \
	    || { echo "sar-cosim: the SAR counted $$difference pulses more than CLK has edges"; exit 1; }

# model parameters of the three corners for the logic bench and the procedure tests
DIE_CORNERS := tt slow fast
dies: venv layout
	mkdir -p tests/cases/dies
	for corner in $(DIE_CORNERS); do \
	  PATH=$(CURDIR)/.venv/bin:$$PATH signoff sim benches/crossings.toml model --corner $$corner --samples 0 \
	    > build/dies_$$corner.log 2>&1 || exit 1; \
	  cp build/signoff/crossings.sim.model/spec/model/$$corner/tiltrim_params.svh tests/cases/dies/$$corner.svh; \
	done

signoff: venv
	PATH=$(CURDIR)/.venv/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf build spec
