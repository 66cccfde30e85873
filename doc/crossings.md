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

The runs were made in a clone of /work/main at commit 50b5e7f:

    make iref netlist
    signoff extract signoff/iref.toml
    PYTHONPATH=. python3 designs/iref/study/crossings.py --netlist build/extracted/iref.spice --out build/crossings --jobs 2

That is 5 MOS x 3 resistor x 3 capacitor corners (45 crossings) at 9 points,
405 ngspice 45 runs on two cores, which took 6 min 33 s (12.9 CPU-minutes).
The netlist is the one Magic extracts for sign-off, with 178 device instances,
564 wire resistors and 1041 wire capacitors. Mismatch is off.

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
numbers. Every one of the 405 runs passed. In 21 logs ngspice prints
warnings while it searches for the operating point. In 15 the rppd model
notes a segment voltage above its vmax, and in 12 a singular matrix is
reported and then cleared by gmin stepping. They are warnings, not
errors, so those runs count.

Magic names the pieces of a net differently on each extraction, which
reorders the netlist. At tt, 125 C, 3.6 V our netlist gives 1.2561 uA at
IOUT and 5.0649 uA of `idd`, where the extraction of an earlier
`signoff sim` at tt gave 1.2559 and 5.0630 uA (0.015 % and 0.04 %, inside
ngspice's default reltol). The deck signoff wrote for that run, fed with our
netlist, prints our figures to the last digit, so the deck itself adds no
difference.

## Results

The table gives, for each crossing, the lowest and the highest of the four
outputs over the nine points and `idd` at 125 C, 3.6 V. The locked corners
are the rows where the resistor and the capacitor corner are equal. The
slow-cold and the fast-hot case follow at each passive crossing. Every point
is in build/crossings/points.csv.

| MOS | res | cap | Locked | Lowest output (uA) | Highest output (uA) | idd at 125 C, 3.6 V (uA) |
|---|---|---|---|---|---|---|
| tt | typ | typ | yes | 0.8577 | 1.2561 | 5.065 |
| tt | typ | bcs |  | 0.8577 | 1.2561 | 5.065 |
| tt | typ | wcs |  | 0.8577 | 1.2561 | 5.065 |
| tt | bcs | typ |  | 1.0026 | 1.4647 | 5.892 |
| tt | bcs | bcs | yes | 1.0026 | 1.4647 | 5.892 |
| tt | bcs | wcs |  | 1.0026 | 1.4647 | 5.892 |
| tt | wcs | typ |  | 0.7456 | 1.0947 | 4.423 |
| tt | wcs | bcs |  | 0.7456 | 1.0947 | 4.423 |
| tt | wcs | wcs | yes | 0.7456 | 1.0947 | 4.423 |
| ss | typ | typ | yes | 0.8757 | 1.2787 | 5.148 |
| ss | typ | bcs |  | 0.8757 | 1.2787 | 5.148 |
| ss | typ | wcs |  | 0.8757 | 1.2787 | 5.148 |
| ss | bcs | typ |  | 1.0245 | 1.4930 | 5.999 |
| ss | bcs | bcs | yes | 1.0245 | 1.4930 | 5.999 |
| ss | bcs | wcs |  | 1.0245 | 1.4930 | 5.999 |
| ss | wcs | typ |  | 0.7606 | 1.1134 | 4.491 |
| ss | wcs | bcs |  | 0.7606 | 1.1134 | 4.491 |
| ss | wcs | wcs | yes | 0.7606 | 1.1134 | 4.491 |
| ff | typ | typ | yes | 0.8396 | 1.2330 | 4.980 |
| ff | typ | bcs |  | 0.8396 | 1.2330 | 4.980 |
| ff | typ | wcs |  | 0.8396 | 1.2330 | 4.980 |
| ff | bcs | typ |  | 0.9805 | 1.4361 | 5.786 |
| ff | bcs | bcs | yes | 0.9805 | 1.4361 | 5.786 |
| ff | bcs | wcs |  | 0.9805 | 1.4361 | 5.786 |
| ff | wcs | typ |  | 0.7304 | 1.0759 | 4.357 |
| ff | wcs | bcs |  | 0.7304 | 1.0759 | 4.357 |
| ff | wcs | wcs | yes | 0.7304 | 1.0759 | 4.357 |
| sf | typ | typ | yes | 0.8671 | 1.2689 | 5.111 |
| sf | typ | bcs |  | 0.8671 | 1.2689 | 5.111 |
| sf | typ | wcs |  | 0.8671 | 1.2689 | 5.111 |
| sf | bcs | typ |  | 1.0140 | 1.4806 | 5.952 |
| sf | bcs | bcs | yes | 1.0140 | 1.4806 | 5.952 |
| sf | bcs | wcs |  | 1.0140 | 1.4806 | 5.952 |
| sf | wcs | typ |  | 0.7534 | 1.1056 | 4.463 |
| sf | wcs | bcs |  | 0.7534 | 1.1056 | 4.463 |
| sf | wcs | wcs | yes | 0.7534 | 1.1056 | 4.463 |
| fs | typ | typ | yes | 0.8482 | 1.2426 | 5.014 |
| fs | typ | bcs |  | 0.8482 | 1.2426 | 5.014 |
| fs | typ | wcs |  | 0.8482 | 1.2426 | 5.014 |
| fs | bcs | typ |  | 0.9910 | 1.4484 | 5.831 |
| fs | bcs | bcs | yes | 0.9910 | 1.4484 | 5.831 |
| fs | bcs | wcs |  | 0.9910 | 1.4484 | 5.831 |
| fs | wcs | typ |  | 0.7376 | 1.0836 | 4.383 |
| fs | wcs | bcs |  | 0.7376 | 1.0836 | 4.383 |
| fs | wcs | wcs | yes | 0.7376 | 1.0836 | 4.383 |

Slow and cold: ss, -40 C, 2.7 V.

| res | cap | IOUT (uA) | IBN1 (uA) | IBP0 (uA) | IBP1 (uA) | idd (uA) |
|---|---|---|---|---|---|---|
| typ | typ | 0.8815 | 0.8812 | 0.8757 | 0.8757 | 3.575 |
| typ | bcs | 0.8815 | 0.8812 | 0.8757 | 0.8757 | 3.575 |
| typ | wcs | 0.8815 | 0.8812 | 0.8757 | 0.8757 | 3.575 |
| bcs | typ | 1.0311 | 1.0307 | 1.0245 | 1.0245 | 4.171 |
| bcs | bcs | 1.0311 | 1.0307 | 1.0245 | 1.0245 | 4.171 |
| bcs | wcs | 1.0311 | 1.0307 | 1.0245 | 1.0245 | 4.171 |
| wcs | typ | 0.7658 | 0.7656 | 0.7606 | 0.7606 | 3.115 |
| wcs | bcs | 0.7658 | 0.7656 | 0.7606 | 0.7606 | 3.115 |
| wcs | wcs | 0.7658 | 0.7656 | 0.7606 | 0.7606 | 3.115 |

Fast and hot: ff, 125 C, 2.7 V.

| res | cap | IOUT (uA) | IBN1 (uA) | IBP0 (uA) | IBP1 (uA) | idd (uA) |
|---|---|---|---|---|---|---|
| typ | typ | 1.2166 | 1.2162 | 1.2093 | 1.2093 | 4.890 |
| typ | bcs | 1.2166 | 1.2162 | 1.2093 | 1.2093 | 4.890 |
| typ | wcs | 1.2166 | 1.2162 | 1.2093 | 1.2093 | 4.890 |
| bcs | typ | 1.4182 | 1.4177 | 1.4100 | 1.4100 | 5.692 |
| bcs | bcs | 1.4182 | 1.4177 | 1.4100 | 1.4100 | 5.692 |
| bcs | wcs | 1.4182 | 1.4177 | 1.4100 | 1.4100 | 5.692 |
| wcs | typ | 1.0608 | 1.0605 | 1.0543 | 1.0543 | 4.270 |
| wcs | bcs | 1.0608 | 1.0605 | 1.0543 | 1.0543 | 4.270 |
| wcs | wcs | 1.0608 | 1.0605 | 1.0543 | 1.0543 | 4.270 |

## Against the locked corners

| Row | Limit | 15 locked corners (135 points) | 45 crossings (405 points) |
|---|---|---|---|
| Output current, all corners | 0.4 to 2.5 uA | 0.7304 uA (ff_res_wcs, -40 C, 2.7 V, IBP0) to 1.4930 uA (ss_res_bcs, 125 C, 3.6 V, IOUT) | the same |
| Supply current, 125 C, 3.6 V | at most 8 uA | 5.999 uA (ss_res_bcs) | the same |
| Output current, typical | 0.95 to 1.05 uA | 0.9954 to 1.0045 uA (tt, 27 C, 3.3 V) | held at tt only |

In this run the locked corners give the same output range and supply
current as the `.ci/run` of c26a72d (doc/iref.md, measured figures). Its
typical current lies 0.0003 uA under that run's 0.9957 to 1.0048 uA, which
comes from a later layout and its own extraction. No crossing widens the
range. Each of the 30 crossings with the resistor and the capacitor corner
apart prints exactly the figures of the locked corner with
the same MOS and resistor corner, at all nine points and in all seven
figures, so the script's worst crossing differs from its nearest locked
corner by 0 %.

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
slow-cold case (ss, -40 C, 2.7 V) gives 0.7606 to 1.0311 uA and the fast-hot
case (ff, 125 C, 2.7 V) 1.0543 to 1.4182 uA, both well inside 0.4 to
2.5 uA. No crossing widens the range of the 15 locked corners, so no crossing
needs a row in signoff/iref.toml or in signoff/pending. Only the op testbench
was run here. The line, start-up, hold and drift testbenches and the
mismatch samples were not run at the crossings.
