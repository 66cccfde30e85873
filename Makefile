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

BENCHES = op line startup hold drift
LIBRARY = $(filter-out floorbias/datasheet.py, $(wildcard floorbias/*.py))
SCHEMATIC = designs/iref/iref.sch designs/iref/pulldown.sch designs/iref/pulldown.sym
PICTURES = doc/pictures/iref-schematic.svg doc/pictures/iref-layout.png
PRIMITIVE_CELLS = mirror_1x2 diffpair centroid_1x4 resarray_8 ring
# parameter points and the README's examples, as the shell finds them after make primitives
POINT_GDS = build/primitives/point_*.gds build/primitives/readme/build/*.gds
PRIMITIVE_PICTURES = $(PRIMITIVE_CELLS:%=doc/pictures/%.png) doc/pictures/point_cli_mirror.png \
	doc/pictures/point_stack_pmos.png

# what make test needs, as in pyproject.toml; the package itself is not installed
REQUIREMENTS = 'klayout>=0.28' pytest 'matplotlib>=3.6'
PYTEST_FLAGS =

.PHONY: all iref primitives netlist lef pictures signoff mc test install requirements pytest clean \
	check-rules check-rings check-latchup check-wide-metal check-dummies model check-model fit-model kpex kpex-compare datasheet

all: iref primitives netlist lef

iref: build/gds/iref.gds

build/gds/iref.gds: designs/iref/layout.py $(LIBRARY)
	$(PYTHON) designs/iref/layout.py $@

# LEF abstract of the reference; lef/iref.lef is the committed copy, which signoff's rebuilt check compares
lef: build/lef/iref.lef

build/lef/iref.lef: build/gds/iref.gds floorbias/lef.py
	$(PYTHON) -m floorbias.lef build/gds/iref.gds $@

# primitive test cells and parameter points, each with its parameter netlist beside it; always redrawn, so a
# patched copy rebuilds
primitives:
	$(PYTHON) designs/primitives/cells.py --out build/primitives $(PRIMITIVE_CELLS)
	$(PYTHON) designs/primitives/points.py --out build/primitives

netlist: build/iref.spice $(BENCHES:%=build/benches/%.spice)

build/iref.spice: $(SCHEMATIC)
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build -N iref.spice $<

build/benches/%.spice: designs/iref/benches/%.sch $(SCHEMATIC) designs/iref/iref.sym
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/benches -N $*.spice $<

# pictures for the design note
pictures: build/gds/iref.gds $(PICTURES) $(PRIMITIVE_PICTURES)

# No -n here, because the kit's xschemrc would also write a netlist into
# simulations/ in the checkout. The light scheme reads better on a white page.
doc/pictures/iref-schematic.svg: designs/iref/iref.sch designs/iref/pulldown.sym
	@mkdir -p doc/pictures $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set dark_colorscheme 0' --svg --plotfile $@.part.svg $<
	mv $@.part.svg $@

doc/pictures/iref-layout.png: build/gds/iref.gds floorbias/picture.py
	$(PYTHON) -m floorbias.picture $< $@ --width 2400

.PRECIOUS: build/primitives/%.gds
build/primitives/%.gds: designs/primitives/cells.py $(LIBRARY)
	$(PYTHON) designs/primitives/cells.py --out build/primitives $*

build/primitives/point_%.gds: designs/primitives/points.py $(LIBRARY)
	$(PYTHON) designs/primitives/points.py --out build/primitives point_$*

doc/pictures/%.png: build/primitives/%.gds floorbias/picture.py
	$(PYTHON) -m floorbias.picture $< $@ --width 800

# our own layout rules, on the reference and the primitive test cells
check-rules: check-rings check-latchup check-wide-metal check-dummies

# every ring closed, contacted and tied to its net, declared for each GDS
check-rings: iref primitives
	$(PYTHON) -m floorbias.rules.rings \
		build/gds/iref.gds --ring psub:VSS --ring psub:VSS --ring psub:VSS --ring nwell:VDD \
		build/primitives/mirror_1x2.gds --ring psub:VSS \
		build/primitives/diffpair.gds --ring psub:VSS \
		build/primitives/centroid_1x4.gds --ring nwell:VDD \
		build/primitives/resarray_8.gds --ring psub:VSS \
		build/primitives/ring.gds --ring nwell:VDD --ring psub:VSS \
		build/primitives/point_cli_guardring.gds --ring psub:VSS

# LU.b: every part of N+ Activ outside NWell within 20 um of a substrate tie
check-latchup: iref primitives
	$(PYTHON) -m floorbias.rules.latchup build/gds/iref.gds $(PRIMITIVE_CELLS:%=build/primitives/%.gds) $(POINT_GDS)

# tied dummies of the row's own size and pitch at both ends of every row, declared for each GDS
check-dummies: iref primitives
	$(PYTHON) -m floorbias.rules.dummies \
		build/gds/iref.gds --row nmos:1 --row pmos:1 --row rppd:1 --row rsil:1 \
		build/primitives/mirror_1x2.gds --row nmos:1 --row nmos:1 \
		build/primitives/diffpair.gds --row nmos:1 \
		build/primitives/centroid_1x4.gds --row pmos:1 \
		build/primitives/resarray_8.gds --row rppd:2 \
		build/primitives/ring.gds

# space beside wide lines: M1.e, M1.f, Mn.e, Mn.f and TM2.bR
check-wide-metal: iref primitives
	$(PYTHON) -m floorbias.rules.widemetal build/gds/iref.gds $(PRIMITIVE_CELLS:%=build/primitives/%.gds) $(POINT_GDS)

# behavioural model of the reference, compiled with OpenVAF
model: build/model/iref.osdi

build/model/iref.osdi: designs/iref/model/iref.va designs/iref/model/compare_model.py
	$(PYTHON) designs/iref/model/compare_model.py --compile $< $@

# the model against the schematic netlist at tt, over supply and over temperature
check-model: model netlist
	$(PYTHON) designs/iref/model/compare_model.py build/model/iref.osdi build/benches/op.spice --out build/model/compare

# fits the model's coefficients again and writes them into iref.va
fit-model: netlist
	$(PYTHON) designs/iref/model/fit_model.py --write designs/iref/model/iref.va

# Second extraction of the reference with klayout-pex's 2.5D engine, against
# Magic's. klayout-pex needs Python 3.12, so it gets its own environment.
PYTHON312 ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_VENV = build/kpex-venv
KPEX = $(KPEX_VENV)/bin/kpex

$(KPEX):
	$(PYTHON312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/pip install --quiet klayout-pex==0.11.1

kpex: build/kpex/iref.spice

build/kpex/iref.spice: $(KPEX) build/gds/iref.gds build/iref.spice
	$(KPEX) extract --pdk ihp_sg13g2 --gds build/gds/iref.gds --schematic build/iref.spice \
		--2.5D --mode CC --threads 1 --out-dir build/kpex --out-netlist build/kpex/iref.spice

# Magic's rules give gate poly over the channel the same capacitance as poly
# over field, and klayout-pex leaves it out, so the kit's figure is taken off.
# Magic gives each poly resistor body a node of its own that nothing joins,
# which the resistor model holds and klayout-pex leaves out, so it goes too.
kpex-compare: kpex
	signoff extract signoff/iref.toml
	$(PYTHON) -m floorbias.kpex build/kpex/iref.spice build/extracted/iref.spice --gate-area-cap 87.433 --leave-floating

signoff: iref primitives netlist lef
	signoff run signoff/iref.toml
	signoff run signoff/primitives.toml

# long Monte Carlo of the op bench on the extracted netlist; CI runs the 40 samples of the rows
N ?= 300
mc: iref netlist
	signoff sim signoff/iref.toml op --corner tt --samples $(N) --out build/mc

# Datasheet from a finished sign-off run (make signoff, or SIGNOFF_RUN=folder of another).
# The run has drift at tt only, so the other MOS corners are simulated once into build/datasheet.
SIGNOFF_RUN ?= build/signoff/iref
DATASHEET_DRIFT = build/datasheet/drift

datasheet: $(DATASHEET_DRIFT)/spec/values.csv
	$(PYTHON) -m floorbias.datasheet $(SIGNOFF_RUN) --also $(DATASHEET_DRIFT)

$(DATASHEET_DRIFT)/spec/values.csv: build/gds/iref.gds build/iref.spice build/benches/drift.spice
	signoff sim signoff/iref.toml drift --corner ss,ff,sf,fs --out $(DATASHEET_DRIFT) -j 1

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

requirements:
	$(PYTHON) -m pip install --quiet $(REQUIREMENTS)

pytest:
	$(PYTHON) -m pytest -q $(PYTEST_FLAGS)

test: requirements iref primitives netlist lef check-rules check-model kpex-compare
	signoff run signoff/iref.toml
	signoff run signoff/primitives.toml
	$(PYTHON) -m pytest -q $(PYTEST_FLAGS)

clean:
	rm -rf build spec

# Drawing time of our devices against the kit's PCells, BENCH_COUNT of each in
# one klayout process. It gates nothing. The kit's library writes its
# preprocessed modules to TMPDIR, so the run gets its own folder. The klayout
# application reads KLAYOUT_PYTHONPATH and not PYTHONPATH.
BENCH_COUNT ?= 200
BENCH_SIDE ?= both
.PHONY: bench-primitives xor
bench-primitives:
	@mkdir -p build/bench
	TMPDIR=$(CURDIR)/build/bench KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=$(CURDIR) \
		klayout -zz -r floorbias/speed.py -rd count=$(BENCH_COUNT) -rd side=$(BENCH_SIDE)

# every layer and label of two layouts, make xor A=old.gds B=new.gds [TOP=cell]
xor:
	$(PYTHON) -m floorbias.gdsxor $(A) $(B) $(if $(TOP),--top $(TOP))
