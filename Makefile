# floorbias: layouts, netlists and sign-off of the current reference

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

# Our Python always takes floorbias from this checkout. An editable install of
# another clone, or an older copy on PYTHONPATH, would otherwise draw the layout.
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))

XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM = xschem -n -s -q -x --rcfile $(XSCHEMRC)

BENCHES = op
LIBRARY = $(wildcard floorbias/*.py)

# what make test needs, as in pyproject.toml; the package itself is not installed
REQUIREMENTS = 'klayout>=0.28' pytest
PYTEST_FLAGS =

.PHONY: all iref netlist signoff test install requirements pytest clean

all: iref netlist

iref: build/gds/iref.gds

build/gds/iref.gds: designs/iref/layout.py $(LIBRARY)
	$(PYTHON) designs/iref/layout.py $@

netlist: build/iref.spice $(BENCHES:%=build/benches/%.spice)

build/iref.spice: designs/iref/iref.sch
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N iref.spice $<

build/benches/%.spice: designs/iref/benches/%.sch designs/iref/iref.sch designs/iref/iref.sym
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/benches -N $*.spice $<

signoff: iref netlist
	signoff run signoff/iref.toml

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

requirements:
	$(PYTHON) -m pip install --quiet $(REQUIREMENTS)

pytest:
	$(PYTHON) -m pytest -q $(PYTEST_FLAGS)

test: requirements iref netlist
	signoff run signoff/iref.toml
	$(PYTHON) -m pytest -q $(PYTEST_FLAGS)

clean:
	rm -rf build spec
