# floorbias

floorbias is a Python library of analog layout primitives for the IHP SG13G2
thick-oxide devices (sg13_hv_nmos, sg13_hv_pmos, rppd and rsil), drawn with our own
klayout.db code, and the block that proves it: a 1 uA self-biased
beta-multiplier current reference with start-up and four bias outputs, for
blocks fed from a 2.7 to 3.6 V rail over -40 to 125 C.

## Quick start

On a fresh machine with the tools below, from the top of the checkout:

    make signoff    # build every layout and netlist, then signoff run on signoff/iref.toml and signoff/primitives.toml
    make test       # install klayout and pytest, sign off, and run the tests (what CI runs)

Either can come first. Every target takes the floorbias package from this
checkout (the Makefile puts it first on PYTHONPATH), so nothing needs to be
installed, and a copy installed from another clone is never used. To run a
study script by hand, do the same from the top of the checkout, for example
`PYTHONPATH=. python3 designs/iref/study/corners.py`.

`make iref` alone writes build/gds/iref.gds from designs/iref/layout.py,
`make netlist` writes the schematic and the op, line, startup, hold and drift
testbench netlists under build/, `make mc N=300` runs the long Monte Carlo
of the op testbench through `signoff sim` (CI runs the 40 samples of the
rows), and `make pictures` exports the schematic and the layout to
doc/pictures for the design note. The sizing script that holds Eq. 2.18
against ngspice is run as `PYTHONPATH=. python3 designs/iref/sizing.py`. The
design of the reference, its measured figures and the runs behind them are in
doc/iref.md, and the findings of the design review in doc/design_review.rst.

`make check-rules` runs our own guard ring, LU.b, wide-metal and dummy rules
on the reference and the primitive test cells (doc/verification.md, which also lists
the planted faults). `make lef` writes the LEF abstract, `make check-model`
compiles the Verilog-A model with OpenVAF and holds it against the transistor
netlist, and `make kpex-compare` builds klayout-pex in a Python 3.12
environment, extracts the layout a second time and holds it against Magic's
extraction (doc/views.md). `make test` runs all of these.

The library draws matched devices in Python and writes each as a GDS with
its SPICE subcircuit beside it:

    from floorbias import Mirror, DiffPair, CentroidArray, ResArray, GuardRing
    m = Mirror('sg13_hv_nmos', w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
    ring = GuardRing.around(m, kind='psub', net='VSS')
    m.write('build/mirror_1x2.gds')

or from the shell:

    python -m floorbias.cell resarray --device rppd --segments 8 --dummies 2 --out build/rs.gds

Run either from the top of the checkout with `PYTHONPATH=.`, or after `make
install`. Sizes are in um. Every primitive is drawn inside the ring that ties
its body, a psub ring on VSS for NMOS and the resistors and an nwell ring on VDD for
PMOS, so a cell written with the defaults passes the kit's DRC and LVS on its
own. `GuardRing.around` with that ring's kind and net draws it again with the
clearance and width given (the example above keeps one psub ring), any other
ring goes around it, and `ring=False` leaves it out for a block that ties the
body itself. The default cell name is made from every drawing parameter
(mirror_1x2_hvnmos_w4_l4_cascode_d1 above), so cells of different sizes never
share a name.

Bad input (an unknown device, a size that is not a finite number or lies
outside the kit's range, a ratio that is not a pair of positive whole numbers,
zero segments, a name that SPICE cannot take, a ring that contradicts the
devices inside, an output path that cannot be written) raises ValueError
naming the parameter, and nothing is written. The command prints the same
message and exits with 2. doc/library.md describes the primitives, their
ports, rings, names and placement, and the test cells and parameter points
that `make primitives` writes to build/primitives and `signoff run
signoff/primitives.toml` signs off.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the kit's DRC deck, Magic and netgen LVS, extraction,
and our testbenches on the extracted netlist at the locked corners, then holds
every figure against the specification in signoff/iref.limits.toml, and does
the same for the primitive test cells with signoff/primitives.toml. Only a run
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending, the list of what is not met or not
built yet, which CI prints on every run. The primitive sign-off ends in
SIGNOFF OPEN, because signoff's LVS cannot match the lone ring of `python -m
floorbias.cell guardring`, which holds no device (doc/library.md).

The limits files under signoff/*.limits.toml are copies of the locked
specification and are never edited here.

## Tools

| Tool | Used for |
|---|---|
| signoff | sign-off (DRC, LVS, extraction, benches, limits) |
| xschem with the kit's xschemrc | schematic and testbench netlists |
| ngspice 45 with the kit's .spiceinit | simulation |
| KLayout Python module (klayout.db) and application | drawing, our own rules, the PCell comparison, the kit's LVS deck |
| OpenVAF | compiling the Verilog-A model |
| Python 3.12 with klayout-pex 0.11.1 from PyPI | the second extraction (`make kpex` builds it in build/kpex-venv) |
| Magic and netgen | extraction and LVS, called by signoff |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | models, symbols, DRC deck |

Python packages (klayout, pytest) are installed by `make requirements`, which
`make test` calls. `make install` installs floorbias itself in editable mode,
for use outside this checkout.

## Layout

| Path | Contents |
|---|---|
| floorbias/ | the library (technology table, devices, placement, primitives, parameter netlists, the floorbias.cell command), floorbias.measure, which turns the testbenches' tables into figures, and floorbias.sim, which runs ngspice on the kit's models for the design scripts |
| designs/primitives/ | the primitive test cells (cells.py) and their testbenches |
| designs/iref/ | schematic, symbol, layout script, testbenches and sizing script of the reference; the pull-down chain's sheet is typed out by schematic.py; study/ holds the scripts behind the design note |
| signoff/ | sign-off configuration, locked limits and the open list |
| doc/ | design note, design-review table, and the pictures that `make pictures` writes |
| tests/ | pytest cases; tests/cases holds the inputs we wrote and tests/faults the planted faults (files taken from elsewhere would go in tests/fixtures, which is absent while there are none) |
