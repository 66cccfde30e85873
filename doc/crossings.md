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

The runs were made in a clean clone of /work/main at commit afb3d15, the
second-pass design:

    make iref netlist
    signoff extract signoff/iref.toml -j 2
    PYTHONPATH=. python3 designs/iref/study/crossings.py --netlist <the extracted netlist> --out <folder> --jobs 2

That is 5 MOS x 3 resistor x 3 capacitor corners (45 crossings) at 9 points,
405 ngspice 45 runs on two cores, which took 45 s. The netlist is the one
Magic extracts for sign-off, with 62 device instances (35 NMOS, 17 PMOS and
10 rppd, dummies included), 399 wire resistors and 417 wire capacitors.
Mismatch is off.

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
| tt | typ | typ | yes | 0.8648 | 1.2587 | 5.567 |
| tt | typ | bcs |  | 0.8648 | 1.2587 | 5.567 |
| tt | typ | wcs |  | 0.8648 | 1.2587 | 5.567 |
| tt | bcs | typ |  | 1.0163 | 1.4823 | 6.457 |
| tt | bcs | bcs | yes | 1.0163 | 1.4823 | 6.457 |
| tt | bcs | wcs |  | 1.0163 | 1.4823 | 6.457 |
| tt | wcs | typ |  | 0.7470 | 1.0864 | 4.882 |
| tt | wcs | bcs |  | 0.7470 | 1.0864 | 4.882 |
| tt | wcs | wcs | yes | 0.7470 | 1.0864 | 4.882 |
| ss | typ | typ | yes | 0.8856 | 1.2877 | 5.631 |
| ss | typ | bcs |  | 0.8856 | 1.2877 | 5.631 |
| ss | typ | wcs |  | 0.8856 | 1.2877 | 5.631 |
| ss | bcs | typ |  | 1.0428 | 1.5189 | 6.552 |
| ss | bcs | bcs | yes | 1.0428 | 1.5189 | 6.552 |
| ss | bcs | wcs |  | 1.0428 | 1.5189 | 6.552 |
| ss | wcs | typ |  | 0.7650 | 1.1111 | 4.928 |
| ss | wcs | bcs |  | 0.7650 | 1.1111 | 4.928 |
| ss | wcs | wcs | yes | 0.7650 | 1.1111 | 4.928 |
| ff | typ | typ | yes | 0.8425 | 1.2279 | 5.510 |
| ff | typ | bcs |  | 0.8425 | 1.2279 | 5.510 |
| ff | typ | wcs |  | 0.8425 | 1.2279 | 5.510 |
| ff | bcs | typ |  | 0.9897 | 1.4447 | 6.373 |
| ff | bcs | bcs | yes | 0.9897 | 1.4447 | 6.373 |
| ff | bcs | wcs |  | 0.9897 | 1.4447 | 6.373 |
| ff | wcs | typ |  | 0.7289 | 1.0618 | 4.850 |
| ff | wcs | bcs |  | 0.7289 | 1.0618 | 4.850 |
| ff | wcs | wcs | yes | 0.7289 | 1.0618 | 4.850 |
| sf | typ | typ | yes | 0.8754 | 1.2740 | 5.601 |
| sf | typ | bcs |  | 0.8754 | 1.2740 | 5.601 |
| sf | typ | wcs |  | 0.8754 | 1.2740 | 5.601 |
| sf | bcs | typ |  | 1.0296 | 1.5015 | 6.507 |
| sf | bcs | bcs | yes | 1.0296 | 1.5015 | 6.507 |
| sf | bcs | wcs |  | 1.0296 | 1.5015 | 6.507 |
| sf | wcs | typ |  | 0.7566 | 1.1002 | 4.910 |
| sf | wcs | bcs |  | 0.7566 | 1.1002 | 4.910 |
| sf | wcs | wcs | yes | 0.7566 | 1.1002 | 4.910 |
| fs | typ | typ | yes | 0.8529 | 1.2417 | 5.531 |
| fs | typ | bcs |  | 0.8529 | 1.2417 | 5.531 |
| fs | typ | wcs |  | 0.8529 | 1.2417 | 5.531 |
| fs | bcs | typ |  | 1.0033 | 1.4621 | 6.408 |
| fs | bcs | bcs | yes | 1.0033 | 1.4621 | 6.408 |
| fs | bcs | wcs |  | 1.0033 | 1.4621 | 6.408 |
| fs | wcs | typ |  | 0.7375 | 1.0730 | 4.860 |
| fs | wcs | bcs |  | 0.7375 | 1.0730 | 4.860 |
| fs | wcs | wcs | yes | 0.7375 | 1.0730 | 4.860 |

Slow and cold: ss, -40 C, 2.7 V.

| res | cap | IOUT (uA) | IBN1 (uA) | IBP0 (uA) | IBP1 (uA) | idd (uA) |
|---|---|---|---|---|---|---|
| typ | typ | 0.8902 | 0.8903 | 0.8856 | 0.8857 | 4.018 |
| typ | bcs | 0.8902 | 0.8903 | 0.8856 | 0.8857 | 4.018 |
| typ | wcs | 0.8902 | 0.8903 | 0.8856 | 0.8857 | 4.018 |
| bcs | typ | 1.0477 | 1.0479 | 1.0428 | 1.0428 | 4.646 |
| bcs | bcs | 1.0477 | 1.0479 | 1.0428 | 1.0428 | 4.646 |
| bcs | wcs | 1.0477 | 1.0479 | 1.0428 | 1.0428 | 4.646 |
| wcs | typ | 0.7691 | 0.7692 | 0.7650 | 0.7650 | 3.535 |
| wcs | bcs | 0.7691 | 0.7692 | 0.7650 | 0.7650 | 3.535 |
| wcs | wcs | 0.7691 | 0.7692 | 0.7650 | 0.7650 | 3.535 |

Fast and hot: ff, 125 C, 2.7 V.

| res | cap | IOUT (uA) | IBN1 (uA) | IBP0 (uA) | IBP1 (uA) | idd (uA) |
|---|---|---|---|---|---|---|
| typ | typ | 1.2157 | 1.2159 | 1.2101 | 1.2101 | 5.184 |
| typ | bcs | 1.2157 | 1.2159 | 1.2101 | 1.2101 | 5.184 |
| typ | wcs | 1.2157 | 1.2159 | 1.2101 | 1.2101 | 5.184 |
| bcs | typ | 1.4314 | 1.4316 | 1.4251 | 1.4252 | 6.044 |
| bcs | bcs | 1.4314 | 1.4316 | 1.4251 | 1.4252 | 6.044 |
| bcs | wcs | 1.4314 | 1.4316 | 1.4251 | 1.4252 | 6.044 |
| wcs | typ | 1.0505 | 1.0507 | 1.0454 | 1.0455 | 4.525 |
| wcs | bcs | 1.0505 | 1.0507 | 1.0454 | 1.0455 | 4.525 |
| wcs | wcs | 1.0505 | 1.0507 | 1.0454 | 1.0455 | 4.525 |

## Against the locked corners

| Row | Limit | 15 locked corners (135 points) | 45 crossings (405 points) |
|---|---|---|---|
| Output current, all corners | 0.4 to 2.5 uA | 0.7289 uA (ff_res_wcs, -40 C, 2.7 V, IBP0) to 1.5189 uA (ss_res_bcs, 125 C, 3.6 V, IBN1) | the same |
| Supply current, 125 C, 3.6 V | at most 8 uA | 6.552 uA (ss_res_bcs) | the same |
| Output current, typical | 0.95 to 1.05 uA | 0.9973 to 1.0049 uA (tt, 27 C, 3.3 V) | held at tt only |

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
slow-cold case (ss, -40 C, 2.7 V) gives 0.7650 to 1.0479 uA and the fast-hot
case (ff, 125 C, 2.7 V) 1.0454 to 1.4316 uA, both well inside 0.4 to
2.5 uA. No crossing widens the range of the 15 locked corners, so no crossing
needs a row in signoff/iref.toml or in signoff/pending. Only the op testbench
was run here. The line, start-up, hold and drift testbenches and the
mismatch samples were not run at the crossings.
