# iref at the corner crossings

The output current of iref is set by Rs (eight rppd segments) and the beta of
the NMOS units, so it moves with the MOS and the resistor corners. The locked
specification crosses the five MOS corners with three passive corners in which
resistors and capacitors move together (15 corners), and its rows sweep -40,
27 and 125 C and 2.7, 3.3 and 3.6 V. Corners that the specification's ranges
also allow, with the resistor and the capacitor corner apart, are not in that
set. We ran the op testbench once, outside CI, on the extracted netlist at
every MOS corner crossed with every resistor corner and every capacitor
corner, at all nine temperature and supply points.

## What was run

The runs were made in a clean clone of the project at commit 4a479c0, the
second-pass design with the rsil section of Rs:

    make iref netlist lef
    signoff extract signoff/iref.toml -j 3 --out <folder> --to <netlist folder>
    PYTHONPATH=. python3 designs/iref/study/crossings.py --netlist <netlist folder>/iref.spice --bench build/benches/op.spice --out <folder> --jobs 3

That is 5 MOS x 3 resistor x 3 capacitor corners (45 crossings) at 9 points,
405 ngspice 45 runs on three cores, which took 31 s. The netlist is the one
Magic extracts for sign-off, with 79 device instances (35 NMOS, 17 PMOS, 10
rppd and 17 rsil, dummies included), 513 wire resistors and 519 wire
capacitors. Mismatch is off.

Each deck has the header that signoff writes for the op testbench and the
testbench body of build/benches/op.spice, with the extracted iref subcircuit
in place of the schematic cells. The header holds the kit's .lib lines with
full paths (cornerMOSlv and cornerMOShv at the MOS corner, cornerRES at the
resistor corner, cornerCAP at the capacitor corner, cornerHBT at hbt_typ,
cornerDIO at the MOS corner or dio_tt at sf and fs, as signoff does), the
bondpad include, `.option seed=1 method=gear`, `.temp` and `.param vdd`. The
testbench's own model lines and its `.param vdd=3.3` are removed, so the
supply is set once. The operating point is still found by the 200 us gear
`optran`.

A run counts only when ngspice exits with 0, its log holds no error line
(error, aborted, timestep too small, no convergence) and it prints all seven
figures (`iout` four times, `iout_sink`, `iout_source`, `idd`) as finite
numbers. Every one of the 405 runs passed, and no log holds a warning. The
first pass's run of 50b5e7f, with the 104-device pull-down, had warnings in
21 logs (rppd segment voltages above vmax and singular matrices cleared by
gmin stepping).

## Results

The table gives, for each crossing, the lowest and the highest of the four
outputs over the nine points and `idd` at 125 C, 3.6 V. The locked corners
are the rows where the resistor and the capacitor corner are equal. The
slow-cold and the fast-hot case follow at each passive crossing. Every point
is in points.csv of the output folder.

| MOS | res | cap | Locked | Lowest output (uA) | Highest output (uA) | idd at 125 C, 3.6 V (uA) |
|---|---|---|---|---|---|---|
| tt | typ | typ | yes | 0.8820 | 1.2128 | 5.385 |
| tt | typ | bcs |  | 0.8820 | 1.2128 | 5.385 |
| tt | typ | wcs |  | 0.8820 | 1.2128 | 5.385 |
| tt | bcs | typ |  | 1.0403 | 1.4361 | 6.273 |
| tt | bcs | bcs | yes | 1.0403 | 1.4361 | 6.273 |
| tt | bcs | wcs |  | 1.0403 | 1.4361 | 6.273 |
| tt | wcs | typ |  | 0.7598 | 1.0422 | 4.706 |
| tt | wcs | bcs |  | 0.7598 | 1.0422 | 4.706 |
| tt | wcs | wcs | yes | 0.7598 | 1.0422 | 4.706 |
| ss | typ | typ | yes | 0.9035 | 1.2403 | 5.442 |
| ss | typ | bcs |  | 0.9035 | 1.2403 | 5.442 |
| ss | typ | wcs |  | 0.9035 | 1.2403 | 5.442 |
| ss | bcs | typ |  | 1.0674 | 1.4711 | 6.361 |
| ss | bcs | bcs | yes | 1.0674 | 1.4711 | 6.361 |
| ss | bcs | wcs |  | 1.0674 | 1.4711 | 6.361 |
| ss | wcs | typ |  | 0.7781 | 1.0656 | 4.747 |
| ss | wcs | bcs |  | 0.7781 | 1.0656 | 4.747 |
| ss | wcs | wcs | yes | 0.7781 | 1.0656 | 4.747 |
| ff | typ | typ | yes | 0.8593 | 1.1834 | 5.333 |
| ff | typ | bcs |  | 0.8593 | 1.1834 | 5.333 |
| ff | typ | wcs |  | 0.8593 | 1.1834 | 5.333 |
| ff | bcs | typ |  | 1.0130 | 1.4000 | 6.194 |
| ff | bcs | bcs | yes | 1.0130 | 1.4000 | 6.194 |
| ff | bcs | wcs |  | 1.0130 | 1.4000 | 6.194 |
| ff | wcs | typ |  | 0.7413 | 1.0189 | 4.679 |
| ff | wcs | bcs |  | 0.7413 | 1.0189 | 4.679 |
| ff | wcs | wcs | yes | 0.7413 | 1.0189 | 4.679 |
| sf | typ | typ | yes | 0.8930 | 1.2273 | 5.416 |
| sf | typ | bcs |  | 0.8930 | 1.2273 | 5.416 |
| sf | typ | wcs |  | 0.8930 | 1.2273 | 5.416 |
| sf | bcs | typ |  | 1.0540 | 1.4545 | 6.320 |
| sf | bcs | bcs | yes | 1.0540 | 1.4545 | 6.320 |
| sf | bcs | wcs |  | 1.0540 | 1.4545 | 6.320 |
| sf | wcs | typ |  | 0.7696 | 1.0555 | 4.732 |
| sf | wcs | bcs |  | 0.7696 | 1.0555 | 4.732 |
| sf | wcs | wcs | yes | 0.7696 | 1.0555 | 4.732 |
| fs | typ | typ | yes | 0.8699 | 1.1965 | 5.351 |
| fs | typ | bcs |  | 0.8699 | 1.1965 | 5.351 |
| fs | typ | wcs |  | 0.8699 | 1.1965 | 5.351 |
| fs | bcs | typ |  | 1.0260 | 1.4166 | 6.227 |
| fs | bcs | bcs | yes | 1.0260 | 1.4166 | 6.227 |
| fs | bcs | wcs |  | 1.0260 | 1.4166 | 6.227 |
| fs | wcs | typ |  | 0.7501 | 1.0294 | 4.687 |
| fs | wcs | bcs |  | 0.7501 | 1.0294 | 4.687 |
| fs | wcs | wcs | yes | 0.7501 | 1.0294 | 4.687 |

Slow and cold: ss, -40 C, 2.7 V.

| res | cap | IOUT (uA) | IBN1 (uA) | IBP0 (uA) | IBP1 (uA) | idd (uA) |
|---|---|---|---|---|---|---|
| typ | typ | 0.9081 | 0.9082 | 0.9035 | 0.9035 | 4.089 |
| typ | bcs | 0.9081 | 0.9082 | 0.9035 | 0.9035 | 4.089 |
| typ | wcs | 0.9081 | 0.9082 | 0.9035 | 0.9035 | 4.089 |
| bcs | typ | 1.0725 | 1.0726 | 1.0674 | 1.0674 | 4.745 |
| bcs | bcs | 1.0725 | 1.0726 | 1.0674 | 1.0674 | 4.745 |
| bcs | wcs | 1.0725 | 1.0726 | 1.0674 | 1.0674 | 4.745 |
| wcs | typ | 0.7823 | 0.7824 | 0.7781 | 0.7781 | 3.587 |
| wcs | bcs | 0.7823 | 0.7824 | 0.7781 | 0.7781 | 3.587 |
| wcs | wcs | 0.7823 | 0.7824 | 0.7781 | 0.7781 | 3.587 |

Fast and hot: ff, 125 C, 2.7 V.

| res | cap | IOUT (uA) | IBN1 (uA) | IBP0 (uA) | IBP1 (uA) | idd (uA) |
|---|---|---|---|---|---|---|
| typ | typ | 1.1714 | 1.1716 | 1.1660 | 1.1660 | 5.007 |
| typ | bcs | 1.1714 | 1.1716 | 1.1660 | 1.1660 | 5.007 |
| typ | wcs | 1.1714 | 1.1716 | 1.1660 | 1.1660 | 5.007 |
| bcs | typ | 1.3868 | 1.3870 | 1.3807 | 1.3808 | 5.866 |
| bcs | bcs | 1.3868 | 1.3870 | 1.3807 | 1.3808 | 5.866 |
| bcs | wcs | 1.3868 | 1.3870 | 1.3807 | 1.3808 | 5.866 |
| wcs | typ | 1.0079 | 1.0080 | 1.0030 | 1.0030 | 4.355 |
| wcs | bcs | 1.0079 | 1.0080 | 1.0030 | 1.0030 | 4.355 |
| wcs | wcs | 1.0079 | 1.0080 | 1.0030 | 1.0030 | 4.355 |

## Against the locked corners

| Row | Limit | 15 locked corners (135 points) | 45 crossings (405 points) |
|---|---|---|---|
| Output current, all corners | 0.4 to 2.5 uA | 0.7413 uA (ff_res_wcs, -40 C, 2.7 V, IBP0) to 1.4711 uA (ss_res_bcs, 125 C, 3.6 V, IBN1) | the same |
| Supply current, 125 C, 3.6 V | at most 8 uA | 6.361 uA (ss_res_bcs) | the same |
| Output current, typical | 0.95 to 1.05 uA | 0.9934 to 1.0009 uA (tt, 27 C, 3.3 V) | held at tt only |

The locked corners give the same output range, supply current and typical
current as the sign-off runs of the second pass (doc/iref.md, measured
figures). No crossing widens the range. Each of the 30 crossings with the
resistor and the capacitor corner apart prints exactly the figures of the
locked corner with the same MOS and resistor corner, at all nine points and
in all seven figures, so the script's worst crossing differs from its
nearest locked corner by 0 %.

This is expected from the netlist. The capacitor corner sets only
`cap_carea` and `cap_cpara`, which the kit's MIM capacitor models read. The
extracted iref holds no such capacitor, because its wiring capacitance is
plain C elements and the sense capacitor is a MOS device. Neither the MOS nor
the rppd models read those parameters. So the capacitor corner can't move a
figure of this netlist, and the resistor corner alone separates the
crossings. The transient testbenches were not run at the crossings, and the
same reasoning covers them only as long as the block has no MIM capacitor.

## Verdict

Every one of the 405 runs gave every figure, and every row of the
specification that the op testbench measures was met at every crossing. The
slow-cold case (ss, -40 C, 2.7 V) gives 0.7781 to 1.0726 uA and the fast-hot
case (ff, 125 C, 2.7 V) 1.0030 to 1.3870 uA, both well inside 0.4 to
2.5 uA. No crossing widens the range of the 15 locked corners, so no crossing
needs a row in signoff/iref.toml or in signoff/pending. Only the op testbench
was run here. The line, start-up, hold and drift testbenches and the
mismatch samples were not run at the crossings.
