# MEELO: receive LO synthesizer. `make loop` runs the closed loop on transistors at one corner;
# `make test` runs the tests, then the sign-off, then prints what is still pending.
CORNER ?= tt
VENV   := .venv
PY     := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all loop tuning budget logic test pytest signoff pending plots clean

all: test

$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# the whole transistor loop with the MASH RTL in d_cosim, at one corner (under 35 minutes of one core)
loop: $(VENV)/.ready
	signoff sim signoff/meelo.toml loop --corner $(CORNER)

# the noise and loop budget at one corner (blocks measured on transistors, then the model: estimates);
# it draws phase noise by source against the receive mask into docs/plots/pn_$(CORNER).png
BUDGET_RUN := build/signoff/meelo.sim.budget/spec/budget/$(CORNER)
budget: $(VENV)/.ready
	signoff sim signoff/meelo.toml budget --corner $(CORNER)
	mkdir -p docs/plots
	cp $(BUDGET_RUN)/pn_$(CORNER).png docs/plots/pn_$(CORNER).png

# the range rows' bench (VCO, div2, bias) at one corner
tuning: $(VENV)/.ready
	signoff sim signoff/meelo.toml tuning --corner $(CORNER)

# the logic's cocotb cases on Icarus (no corner bears on them): prints cases and failures
logic: $(VENV)/.ready
	signoff sim signoff/meelo.toml logic --corner tt

pytest: $(VENV)/.ready
	mkdir -p build
	$(PY) -m pytest -q --junitxml=build/pytest.xml tests

signoff: $(VENV)/.ready
	signoff run signoff/meelo.toml

pending:
	@echo "---- signoff/pending: what is not met or not built yet ----"
	@cat signoff/pending

test: pytest signoff pending

# plots for docs/plots from the last `make loop` and `make tuning` runs at CORNER
plots: $(VENV)/.ready
	$(PY) model/plots.py --corner $(CORNER)

clean:
	rm -rf build
