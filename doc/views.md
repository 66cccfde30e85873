# Hand-over views of the reference

A designer who places iref needs more than its GDS. Each view below is built
from source by a make target and checked against the layout or the transistor
netlist.

| View | Source | Made by | Checked by |
|---|---|---|---|
| symbol | designs/iref/iref.sym | committed, drawn in xschem | used by every testbench of designs/iref/benches |
| LEF | floorbias/lef.py, from the GDS | `make lef`, committed as lef/iref.lef | signoff's lef and rebuilt checks |
| behavioural model | designs/iref/model/iref.va | `make model` (OpenVAF) | `make check-model`, and tests/test_model.py in CI |
| second extraction | klayout-pex 2.5D | `make kpex` | `make kpex-compare` against signoff's Magic extraction |

## Symbol

The xschem symbol has the six ports of the block in the order of the
subcircuit: VDD, VSS, IOUT, IBN1, IBP0 and IBP1. Every testbench places the
block through it.

## LEF

`python3 -m floorbias.lef build/gds/iref.gds build/lef/iref.lef` writes MACRO
iref as CLASS BLOCK with the size of the cell's bounding box, 219.920 x
44.200 um, and ORIGIN moving its lower left corner to 0, 0. Each port is a
PIN on the metal of its pin shape in the top cell: VDD and VSS on Metal1 (VDD
also on Metal3 at the top edge), IOUT, IBN1, IBP0 and IBP1 on Metal3 with USE
ANALOG. All other Metal1 to Metal3 is OBS, shape for shape. The writer refuses
a pin shape with no label or two, a label that is not a port, and a port with
no pin shape. lef/iref.lef is the committed copy, and signoff's rebuilt check
holds it equal to the one just built, so it must be remade
(`make lef && cp build/lef/iref.lef lef/iref.lef`) after every layout change.

## Behavioural model

designs/iref/model/iref.va gives each of the four output currents and the
supply current as a polynomial of degree 2 in the supply and degree 3 in
temperature, fitted to 646 ngspice runs of the op testbench on the schematic
netlist at tt (19 supplies from 2.7 to 3.6 V by 34 temperatures from -40 to
125 C, `make fit-model`). Supply and temperature are clamped to that range.
Each pin has a linear slope about the testbench's pin voltage and a tanh
fall-off near its rail, fitted at 27 C and 3.3 V only. The model has no
start-up, no settling and no noise.

`make check-model` compiles it with OpenVAF (with `--target_cpu generic`,
because OpenVAF's default is the host's own CPU) and runs it beside the
transistor netlist in ngspice over a supply sweep at 27 C and a temperature
sweep at 3.3 V, and every point must agree within 2 %. On the schematic
netlist the worst points were -0.058 % (IOUT and IBN1), -0.045 % (IBP0 and
IBP1) and -0.055 % (supply current), all at 3.6 V and 27 C. One run of the
same comparison on the extracted netlist of commit 53be2c9 gave +0.086 % at
worst (IBN1, 105 C, 3.3 V).

## Second extraction

`make kpex` builds klayout-pex 0.11.1 in a Python 3.12 environment of its own
and extracts iref with its 2.5D engine, one node per net. `make kpex-compare`
then sums the capacitance on each labelled net in both netlists (a coupling
capacitor counts on both its nets, and Magic's NET__ pieces count on NET) and
holds klayout-pex against signoff's Magic extraction within 30 %. Unlabelled
nets are named differently by the two tools, so they are compared as one
summed row.

The kit's Magic rules give gate poly over the channel the same area
capacitance to the substrate as poly over field (87.433 aF/um2), which the
transistor model already holds and klayout-pex leaves out. On the straight
totals VDD, VSS, NG and PG therefore read 0.42 to 0.68 of Magic's. NG carries
2800 um2 of gate and PG 1700 um2, which at that figure is 244.8 and 148.6 fF,
against 258.7 and 163.7 fF that Magic holds over klayout-pex there. With the
gate share taken off Magic's totals, every row lies within 30 %:

| Net | klayout-pex | Magic less gate share | Ratio |
|---|---|---|---|
| VDD | 469.47 fF | 515.10 fF | 0.911 |
| VSS | 432.11 fF | 440.31 fF | 0.981 |
| IOUT | 21.28 fF | 24.22 fF | 0.879 |
| IBN1 | 29.49 fF | 31.52 fF | 0.935 |
| IBP0 | 21.42 fF | 24.71 fF | 0.867 |
| IBP1 | 27.55 fF | 30.04 fF | 0.917 |
| NG | 188.96 fF | 202.85 fF | 0.932 |
| PG | 159.03 fF | 174.10 fF | 0.913 |
| RS | 60.01 fF | 60.45 fF | 0.993 |
| SN | 107.67 fF | 132.30 fF | 0.814 |
| other nets | 192.07 fF | 263.96 fF | 0.728 |

These figures come from one `make kpex-compare` of commit 53be2c9. The other
nets come closest to the limit: the rppd chain's nodes are about 0.4 fF in
klayout-pex against 2.6 to 3.2 fF in Magic, which may be the same area rule
counting the resistor bodies, and this was not checked further.
