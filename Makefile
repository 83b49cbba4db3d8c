# MEELO: receive LO synthesizer. `make loop` runs the closed loop on transistors at one corner;
# `make test` runs the tests, then the sign-off, then prints what is still pending.
CORNER ?= tt
VENV   := .venv
PY     := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
# PYTHON_EXE: a Python with the klayout module (the machine's; the venv has none). SIGNOFF_J: e.g. "-j 2"
# to hold `make drawn`'s signoff run to two cores (its default is every core).
PYTHON_EXE ?= python3
SIGNOFF_J  ?=
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DIV2_GDS   := build/layout/div2.gds
DIV2_PEX   := build/layout/div2_pex.spice

.PHONY: all loop tuning budget park relock wake logic flow logic_layout_plot test pytest signoff pending plots drawn layout layout_plot clean

all: test

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# the whole transistor loop with the MASH RTL in d_cosim, at one corner (its budget: 35 minutes of one core)
loop: $(VENV)/.ready $(DIV2_PEX)
	signoff sim signoff/meelo.toml loop --corner $(CORNER)

# the noise and loop budget at one corner (blocks measured on transistors, then the model: estimates);
# it draws phase noise by source against the receive mask into docs/plots/pn_$(CORNER).png
BUDGET_RUN := build/signoff/meelo.sim.budget/spec/budget/$(CORNER)
budget: $(VENV)/.ready $(DIV2_PEX)
	signoff sim signoff/meelo.toml budget --corner $(CORNER)
	mkdir -p docs/plots
	cp $(BUDGET_RUN)/pn_$(CORNER).png docs/plots/pn_$(CORNER).png

# the range rows' bench (VCO, div2, bias) at one corner
tuning: $(VENV)/.ready $(DIV2_PEX)
	signoff sim signoff/meelo.toml tuning --corner $(CORNER)

# the standby entry, parked leakage and wake as vtune sees them (benches/park.sp), at tt, ss and ff at 85 C,
# held to the relock budget (benches/park_budget.py: entry and wake <= 5 ppm, leakage <= 40 pA, pump <= 20)
park: $(VENV)/.ready $(DIV2_PEX)
	signoff sim signoff/meelo.toml park --corner tt,ss,ff --at temp=85 -j 3 --out build/park
	$(PY) benches/park_budget.py build/park

# the relock row at tt, ss and ff at 85 C (model/relock.py): the park deck on transistors, the filter and the
# pump's gear measured, the logic's cocotb cold-start, standby, wake and lost-reference cases, then the loop
# model's worst wake over release phase, droop sign and MASH state at the row's least bandwidth
relock: $(VENV)/.ready $(DIV2_PEX)
	signoff sim signoff/meelo.toml relock --corner tt,ss,ff --at temp=85 -j 3 --out build/relock

# the wake on transistors at ss from the release through the gear's first 0.5 us (model/wake.py): slip,
# vtune against the model; a design aid, outside `make test` for its cost (about the loop bench's)
wake: $(VENV)/.ready $(DIV2_PEX)
	signoff sim signoff/meelo.toml wake --corner ss

# the logic's cocotb cases on Icarus (no corner bears on them): prints cases and failures
logic: $(VENV)/.ready
	signoff sim signoff/meelo.toml logic --corner tt

# the logic's OpenROAD flow (flow/), then the kit's KLayout DRC and LVS on its GDS and netlist, and the two
# must-fail copies: prints slack at the slow and fast Liberty corners, markers, mismatches, size and power
FLOW_RUN := build/signoff/meelo.sim.flow/spec/flow/tt
flow:
	signoff sim signoff/meelo.toml flow --corner tt

# docs/plots/logic_layout.png from the last `make flow` (layout/render.py, the klayout module)
logic_layout_plot:
	$(PYTHON_EXE) layout/render.py $(FLOW_RUN)/results/ihp-sg13g2/meelo_logic/base/6_final.gds docs/plots/logic_layout.png

pytest: $(VENV)/.ready
	mkdir -p build
	$(PY) -m pytest -q --junitxml=build/pytest.xml tests

signoff: $(VENV)/.ready $(DIV2_PEX)
	signoff run signoff/meelo.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: pytest drawn signoff pending

# plots for docs/plots from the last `make loop` and `make tuning` runs at CORNER
plots: $(VENV)/.ready
	$(PY) model/plots.py --corner $(CORNER)

# the drawn div2: Magic draws build/layout/div2.gds from the kit's device generators (layout/div2.tcl),
# and layout/gds_fix.py adds the rppd EXTBlock that Magic leaves out. signoff/meelo.toml names this GDS as
# div2's layout, so every bench of the models configuration (make loop, tuning, budget, the sign-off)
# simulates its capacitance-extracted netlist: those targets draw and extract it first.
$(DIV2_GDS): layout/div2.tcl layout/gds_fix.py
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/div2.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "layout: Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/gds_fix.py $@

# the netlist the models configuration simulates for div2 (signoff/meelo.toml's extracted key): Magic's
# capacitance extraction of the drawing, each transistor's gate stripes as one instance of m stripes
$(DIV2_PEX): $(DIV2_GDS) layout/merge_fingers.py
	signoff extract signoff/div2.toml div2
	python3 layout/merge_fingers.py build/extracted/div2.spice $@

# drawn: the div2 configuration signs the drawing off alone: drc (the kit's KLayout deck), lvs, pex and
# div2_swing on the extracted netlist at tt, ss and ff.
drawn: $(DIV2_GDS)
	signoff run $(SIGNOFF_J) signoff/div2.toml

# layout: the drawing signed off alone, then the whole transistor loop at tt on the extracted div2
layout: drawn
	$(MAKE) loop CORNER=tt

# docs/plots/div2_layout.png from the last `make layout` (layout/render.py, the klayout module)
layout_plot: $(DIV2_GDS)
	$(PYTHON_EXE) layout/render.py $(DIV2_GDS) docs/plots/div2_layout.png

clean:
	rm -rf build
