SHELL := /bin/bash
VENV ?= .venv
PY := $(VENV)/bin/python
CELLS := ring_ptap ring_ntap ring_dnw pair_nr pair_cc varactor_array cv_pair cb_varactor mim_bank cn_mim c1_mim c2_mim band_switch res_bias_gate res_bias_band res_bias_mid mirror_cc tail_dac
STRUCTURED := ring_ptap ring_ntap ring_dnw pair_nr pair_cc res_bias_gate res_bias_band res_bias_mid mirror_cc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
SCHEMATICS := tail_dac vco_dualband
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# the macro places the symbols of xschem/, which are netlisted as primitives and not descended into
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl "set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem"
SIGNOFF_FLAGS ?=

.PHONY: all venv views cells gds schematics check test pytest signoff release clean

all: signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# views for the rebuilt comparison
views: venv
	$(PY) -m venro.layout --out build/cells all

# refresh the committed views
cells: venv
	$(PY) -m venro.layout --out cells all

gds: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: cells/%.tcl
	@mkdir -p build/mag build/gds build/magic
	$(MAGIC) $< > build/magic/$*.out 2>&1 || { tail -20 build/magic/$*.out; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 build/magic/$*.out; exit 1; }

# LVS netlists of the xschem schematics
schematics: $(SCHEMATICS:%=build/xschem/%.spice)

build/xschem/vco_dualband.spice: $(wildcard xschem/*.sym)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem
	$(XSCHEM) -l build/xschem/$*.out -o build/xschem $< < /dev/null || { rm -f $@; tail -20 build/xschem/$*.out; exit 1; }
	@test -s $@ || { echo "xschem wrote no $@"; tail -20 build/xschem/$*.out; exit 1; }

check: venv gds
	$(PY) -m venro.check $(STRUCTURED:%=build/gds/%.gds)

pytest: venv views gds
	$(PY) -m pytest -q; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; fi; \
	exit $$status

# both configurations run, and either failing fails the target; tail_dac is judged on its schematic until its
# layout is built
signoff: venv views gds schematics
	status=0; \
	signoff run $(SIGNOFF_FLAGS) signoff/primitives.toml || status=1; \
	signoff run $(SIGNOFF_FLAGS) $(if $(wildcard build/gds/tail_dac.gds),,-D tail_dac_layout=) signoff/vco.toml || status=1; \
	exit $$status

test: pytest check signoff

release: venv views gds
	signoff run --release signoff/primitives.toml

clean:
	rm -rf build
