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
iref as CLASS BLOCK with the size of the cell's bounding box, 235.040 x
42.345 um, and ORIGIN moving its lower left corner to 0, 0. Each port is a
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
sweep at 3.3 V, and every point must agree within 2 %. The coefficients
were fitted again for the second-pass design (b82d726). On its schematic netlist the
worst points were -0.042 % (IOUT and IBN1) and -0.030 % (IBP0 and IBP1), at
3.6 V and 27 C, and -0.019 % (supply current) at -40 C and 3.3 V. One run of
the same comparison on the netlist that the `.ci/run` of d850ad1 extracted
(the op testbench with that netlist in place of the schematic cells, in a
scratch folder) gave +0.49 % at worst (IOUT, -30 C, 3.3 V).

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
totals VDD, VSS, NG and PG therefore read 0.44 to 0.59 of Magic's. NG carries
1400 um2 of gate and PG 900 um2, which at that figure is 122.4 and 78.7 fF,
against 132.0 and 88.7 fF that Magic holds over klayout-pex there.

The resistor bodies are the other place where the two tools part. Magic
extracts the body of each rppd or rsil segment as a node of its own, joined to
neither contact head, and gives it the poly figures, 87.433 aF/um2 of area
and 44.537 aF/um along its two long sides (the ends touch the heads), plus
the coupling to the bodies beside it. A lone 0.5 x 24 um rppd segment gets
3.19 fF that way, the figure Magic writes for its body node. No device joins
these nodes, so signoff ties each to ground through 1e15 Ohm and they load
nothing in simulation. klayout-pex hands the body to the device and writes
no node for it. The body capacitance is still simulated, because the kit's
resistor model (r3_cmc) puts it between both ends and the bulk, 1.99 fF per
0.5 x 24 um rppd segment with the postsim=1 that Magic's netlist sets
(2.39 fF without).

So `--leave-floating` leaves out every capacitor on a node of Magic's
netlist that no device, wire resistor or port joins. A first version took the
kit's area and edge figures off the bulk net instead. It matched the rppd
segments, 1.32 um apart, but the rsil segments stand 0.36 um apart, where
much of the edge capacitance goes to the next body and not to the substrate,
so it took too much off VSS (1.312 against the 1.30 limit in the `.ci/run` of
4a479c0). Leaving the nodes out needs no figure.

With the gate share taken off and the body nodes left out (`--gate-area-cap
87.433 --leave-floating`), every row lies within 30 %:

| Net | klayout-pex | Magic, less the gate share and the body nodes | Ratio |
|---|---|---|---|
| VDD | 118.85 fF | 118.77 fF | 1.001 |
| VSS | 162.04 fF | 158.78 fF | 1.021 |
| IOUT | 6.68 fF | 8.05 fF | 0.829 |
| IBN1 | 6.67 fF | 8.05 fF | 0.829 |
| IBP0 | 6.12 fF | 7.67 fF | 0.799 |
| IBP1 | 6.10 fF | 7.65 fF | 0.797 |
| NG | 103.17 fF | 112.76 fF | 0.915 |
| PG | 92.02 fF | 102.02 fF | 0.902 |
| RS | 31.11 fF | 31.89 fF | 0.975 |
| SN | 70.64 fF | 83.64 fF | 0.845 |
| other nets | 21.19 fF | 20.84 fF | 1.017 |

These figures come from the netlists of the `.ci/run` of 4a479c0, compared
again by the code of this check. The 27 body nodes (8 rppd and 15 rsil
segments and their dummies) carry 104.25 fF of capacitors in Magic, and
without leaving them out the other nets read 21.19 against 150.14 fF. The
same comparison passes on the netlists of the first pass (`.ci/run` of
e45128b, other nets 0.812 at worst) and of afb3d15 (`.ci/run` of cf6fb1a,
IBP1 0.797 at worst). On afb3d15's netlists, net by net, the nodes inside Rs
read 0.37 fF in klayout-pex against 0.34 fF in Magic, the middle nodes of
the NMOS units 1.02 against 1.00 fF, those of the PMOS units 1.01 against
1.31 fF and the pull-down chain's 0.087 against 0.097 fF.
