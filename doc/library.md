# The layout primitives

floorbias draws matched devices for the IHP SG13G2 thick-oxide transistors
(sg13_hv_nmos, sg13_hv_pmos) and the rppd and rsil resistors in our own klayout.db code.
Each primitive is one cell with named ports. It writes its GDS and, beside it,
a SPICE subcircuit of the same name that is written from the primitive's
parameters and never from the drawn shapes, so LVS always compares two views
made apart (design review R8).

    from floorbias import Mirror, DiffPair, CentroidArray, ResArray, GuardRing
    m = Mirror('sg13_hv_nmos', w=4.0, l=4.0, ratio=(1, 2), cascode=True, dummies=1)
    ring = GuardRing.around(m, kind='psub', net='VSS')
    m.write('build/mirror_1x2.gds')      # and build/mirror_1x2.spice

From the shell the same primitives are drawn by `python -m floorbias.cell`,
with one subcommand each and `--help` on every one:

    python -m floorbias.cell resarray --device rppd --segments 8 --dummies 2 --out build/rs.gds
    python -m floorbias.cell mirror --ratio 1:4 --cascode --dummies 1 --ring psub:VSS --out build/m.gds

Sizes are in um, as in the kit. `w` is the width of one unit over all its
fingers and must lie between 0.3 and 10 um per finger, and `l` between 0.45
um (0.40 um for the PMOS) and 10 um. Any length or width per finger on the
5 nm grid is drawn on the grid, the odd multiples of 5 nm too: a gate via sits
at the pad's centre moved down onto the grid.

A ResArray draws rppd by default and rsil with `device='rsil'`. A segment of
either is 0.5 to 1000 um wide and long. rsil is the salicided n+ poly
resistor (7 Ohm per square, tc1 +3100 ppm/K against about +170 ppm/K for
rppd), so a short rsil section in series with rppd raises the temperature
coefficient of the whole. It is drawn as the kit's PCell draws it, with no
implant and no salicide block: GatPoly at the two heads, PolyRes and RES over
the body, contacts 0.12 um from RES (Rsil.b) and one EXTBlock 0.18 um around
the poly (Rsil.e). Segments stand 0.67 um apart by default, which keeps their
EXTBlocks 0.31 um apart (EXTB.b). A `space` of 0.18 to 0.36 um is also
allowed, because the blocks then merge into one. The reference uses 0.36 um.

    python -m floorbias.cell resarray --device rsil --l 21.84 --segments 4 --dummies 1 --out build/rsil.gds

A primitive is drawn inside its body ring unless it is told otherwise, so
every cell written with the defaults passes the kit's DRC (LU.a and LU.b
included) and LVS on its own. The body ring of an NMOS cell and of a ResArray
is a psub ring on the body net (VSS unless `body` or `rail` says otherwise),
and that of a PMOS cell is an nwell ring on the well's net (VDD). The rings
are described under "Body ring and guard rings" below.

## How a row is built

Every MOS primitive is a row of identical units at one pitch. A unit is one
device of `fingers` fingers (or `stack` devices in series with one gate) with
its source rail at the bottom, its gate contacts on a poly bus above the
active and its drain rail on top, all on Metal1. `dummies=N` adds N units at
each end of the row with every terminal on the rail. The order of the units
comes from `placement`:

| placement | Units A:1, B:4 | Units A:2, B:2 |
|---|---|---|
| centroid | B B A B B | A B B A |
| interdigitated | A B B B B | A B A B |

With `centroid`, one half of each name's copies is dealt out in turn and
mirrored about the middle, so every name with an even count has its centroid
exactly at the row's centre. The odd copies sit in the middle in the order
the names were given.

The units are wired by Metal2 stubs to Metal3 tracks, one track for each net.
Drains and gates go to tracks above the row and sources to tracks below it.
A drain stub leaves its rail one via from the right end and a gate stub from
the leftmost gate pad, so the two stubs of one unit stay 0.235 um apart even
at the shortest PMOS. Each track carries its net's pin label at its left end.

## The primitives

| Primitive | Ports | Notes |
|---|---|---|
| `Mirror(device, w, l, ratio=(a, b), cascode=False, fingers, dummies, placement, rail, ring=True)` | IN, OUT, CASC with cascode, the rail (VSS or VDD) | a input units, b output units |
| `DiffPair(device, w, l, units=1, fingers, dummies, placement, rail, ring=True)` | INP, INN, DRAINP, DRAINN, TAIL, the rail | DRAINP is the drain of the INP side |
| `CentroidArray(device, w, l, units={'A': 1, 'B': 4}, nets={...}, stack, fingers, dummies, placement, rail, body, route=True, ring=True)` | A_D, B_D, A_G and so on, or the nets given, then the rail and the body | `nets={'A.S': 'VSS'}` puts a terminal on a named net |
| `ResArray(w=0.5, l=10, segments, dummies, device='rppd' or 'rsil', space, dummy_net='VSS', body='VSS', labels=True, ring=True)` | PLUS, T1 .. Tn-1, MINUS, the body, dummy_net | segments in series, joined alternately at the top and the bottom |
| `GuardRing(box, kind='psub' or 'nwell', net, clearance=0.5, width=0.3)` and `GuardRing.around(primitive, kind, net, clearance, width)` | the net | a contacted P+ or N+ ring |

Every primitive also takes `layout` (draw into a klayout.db.Layout of your
own) and `name`. The same parameter has one name throughout, in the API, in
the command's options and in the errors (`fingers`, and `w/fingers` for the
width of one finger).

Each primitive has a `ports` map from net to `Port(layer, box)`, the box in
um in the cell's own coordinates, in the order of the subcircuit's ports.
A routed cell gives the pin shape under each label: the left end of the net's
Metal3 track, a ResArray head on Metal1, or the bottom side of a ring on
Metal1. A row drawn with `route=False` gives the Metal1 rail or gate pad of
the first unit on each net (the other units are in `units` and `terminals`,
because nothing joins them yet). A body that no ring ties has no port shape.

The cascode mirror is the wide-swing kind. A second row of units sits on the
first so that each column's lower drain rail and cascode source rail are one
shape. Every lower gate is on IN, which is the drain of the input cascode, and
the cascode gates are on CASC, biased by the user a few hundred mV above IN.

A ResArray joins its dummies to the ring when they share its net. Where
they do not (another `dummy_net`, or `ring=False`), a Metal2 line over the
bottom heads joins the dummies at both ends, and the dummy net is labelled
on the first of them.

## Body ring and guard rings

The body ring is drawn last by the constructor, 0.5 um clear of everything
and 0.3 um wide, and its net is labelled in the top cell. `GuardRing.around`
draws a ring into the primitive's own cell around all of it and labels the
ring's net there. Where the primitive has a track of the same net, a Metal2
riser joins the track to the ring, and a ResArray drops each dummy strip onto
the ring on Metal1.

| Call | Result |
|---|---|
| `GuardRing.around(m, kind, net)` with the body ring's kind and net | the body ring is drawn again with the clearance and width given, so the README's mirror keeps one psub ring |
| a ring of another kind or net | drawn around what is there, so a PMOS can sit in its nwell ring inside a psub ring (the `ring` test cell below) |
| `ring=False` | no body ring, for a block that ties the body itself (the reference does) |

A ring that contradicts the devices inside is refused before anything is
drawn. An nwell ring fills its inside with NWell, so it is refused around
NMOS or a resistor (`kind:`) and around a psub ring (`kind:`). A psub ring ties the
substrate, so around NMOS or a resistor its net must be the body (`net:`), and
around PMOS it must be no net of the devices (`net:`). An nwell ring joins
the wells, so its net must be the PMOS body (`net:`).

`write` refuses a cell that cannot stand on its own, naming the parameter:
a body that no ring ties (`ring:`, after `ring=False`), a row drawn with
`route=False` (`route:`), a ResArray with `labels=False` (`labels:`) and a
ring drawn with `label=False` (`label:`). Such cells are for a block that
places, ties and labels them, as designs/iref/layout.py does.

## Cell names

A cell's default name is made from every parameter of its drawing, rings
included, so equal parameters give the same name and different ones never
share one. Two cells written by separate runs can then be read into one
layout without merging. The name starts with the kind and the main sizes,
and a parameter at its default value is left out:

| Cell | Default name |
|---|---|
| the README's mirror | mirror_1x2_hvnmos_w4_l4_cascode_d1 |
| `Mirror('sg13_hv_pmos', 2, 1, ratio=(1, 2))` | mirror_1x2_hvpmos_w2_l1 |
| `DiffPair('sg13_hv_nmos', 4, 0.455)` | diffpair_1x_hvnmos_w4_l0p455 |
| `CentroidArray('sg13_hv_pmos', 2, 2, {'A': 1, 'B': 4}, nets={'A.S': 'VDD'})` | centroid_hvpmos_w2_l2_u2_A_1_B_4_net_A_S_VDD |
| the README's resistor array | resarray_8x_rppd_w0p5_l10_d2 |
| the mirror above with `ring=False` | mirror_1x2_hvpmos_w2_l1_bare |
| the mirror above in an nwell ring 1 um clear | mirror_1x2_hvpmos_w2_l1_nwell_VDD_c1 |

Lengths are in um with `p` for the point (0p455), and every value is exact
to 1 nm. A ring's clearance is rounded up to the 5 nm grid before it is
drawn, and the name gives the drawn value. An underscore inside a net or unit name is written twice, so the
tokens can always be read back. Subcells are named the same way (units such
as hvnmos_w4_l4_f1_s1, rows, rppd segments, rings by their inner box) and
are drawn once in a layout and placed again wherever they recur. A name
given with `name=` is used as it is, and a name the layout already holds is
refused (`name:`), so no `$` suffix ever reaches a cell or a netlist.

## Bad input

Every check runs before anything is drawn, and each error is a ValueError
that names its parameter: an unknown device (`device: unknown MOS device
'nokit'`), a size that is not a finite number (`w: must be a number of um,
got '4'`, or infinity, or NaN), a length or width per finger outside the
kit's range or off the 5 nm grid, a ratio that is not a pair of positive
whole numbers (`ratio: ... got (1, 2.5)`), zero segments, negative dummies,
an unknown placement, a net or cell name that SPICE cannot take (`name: 'a
b' is not a name`), a ring against the devices inside, and an output path
that cannot be written (`out: ...`). `write` puts the GDS and the netlist
into temporary files in the target folder and renames them only when both
are complete. A write that fails leaves no half file and leaves an earlier
GDS and netlist of the same name as they were. The command prints the same
message, with no traceback, and exits with 2. tests/test_primitives.py and
tests/test_library_inputs.py hold a case just past each limit.

## Test cells and their sign-off

`make primitives` writes five test cells with their netlists to
build/primitives, and `signoff run signoff/primitives.toml` (part of `make
signoff` and of CI) runs the kit's DRC deck, Magic and netgen LVS, RC
extraction and our benches on them at the five primitive corners of the
specification (tt; ss, wcs passives, 2.7 V, -40 C; ff, bcs passives, 3.6 V,
125 C; sf, 2.7 V, 125 C; fs, 3.6 V, -40 C).

| Cell | Built as | Bench and row | Limit | Worst after extraction |
|---|---|---|---|---|
| mirror_1x2 | the user's example above | mirror_ratio: OUT against 2 x IN, 2 uA in, CASC 0.5 V above IN, OUT at vdd/2 | +-2 % | 0.029 % (ff, bcs, 125 C) |
| diffpair | `DiffPair('sg13_hv_nmos', 4, 1, units=2, dummies=1)` in a psub ring | diffpair_balance: the two drain currents, gates together, 4 uA tail | +-1 % | 0.0014 % (fs, -40 C) |
| centroid_1x4 | PMOS A:1, B:4, 2/2 um, sources on VDD, one dummy each end, nwell ring | centroid_ratio: B against 4 x A at equal drain voltages, 1 uA in | +-2 % | 0.0011 % (fs, -40 C) |
| resarray_8 | 8 rppd segments of 0.5 x 18.93 um, 2 dummies each end, psub ring | resarray_halves: segments 1 to 4 against 5 to 8 | +-1 % | 0.00056 % (ff, bcs, 125 C) |
| ring | one 2/1 um PMOS in an nwell ring inside a psub ring | none | | |

The figures come from `signoff sim signoff/primitives.toml BENCH` on the tree
of this change. They are systematic errors of the drawn and extracted cells
only, because these rows run without mismatch samples. The resarray_halves
bench also prints the whole array's resistance, 78.1 kOhm at tt. By hand,
eight segments of 18.93 / 0.5 = 37.9 squares at the kit's nominal 260 Ohm per
square give 78.7 kOhm before the contact heads, which agrees within 1 %.

A planted fault, tests/faults/resarray_drop_segment.patch, deletes one segment
from every ResArray drawing while the netlist keeps all eight. signoff's LVS
must then fail on resarray_8, and the faults check of the primitive sign-off
holds that it does.

### Parameter points

The test cells use lengths that are multiples of 10 nm and no stacked array
with dummies, so they cannot show every way a drawing can go wrong. A fixed
list of parameter points in designs/primitives/points.py, written by `make
primitives`, goes through the same signoff run for DRC, LVS and extraction.
No bench measures them.

| Point | Drawn as | Holds |
|---|---|---|
| point_diffpair_nmos_l0p455 | `DiffPair('sg13_hv_nmos', 4.0, 0.455)` in a psub ring | a length on an odd multiple of 5 nm |
| point_diffpair_pmos_l0p455 | PMOS pair, 4/0.455 um, 2 units a side, interdigitated, 1 dummy | the same for PMOS |
| point_mirror_nmos_l1p405 | NMOS 1:2 mirror, 2/1.405 um, 1 dummy | an odd length in a mirror |
| point_mirror_pmos_l2p925 | PMOS cascode mirror, 3/2.925 um | an odd length in both rows and the CASC stubs |
| point_mirror_nmos_w0p455 | NMOS 2:1 mirror, 0.91/0.455 um in 2 fingers, 1 dummy | an odd finger width and length |
| point_centroid_pmos_l0p405 | PMOS A:2, B:2, 1/0.405 um in 2 fingers, sources on VDD | the shortest odd PMOS length |
| point_stack_nmos | NMOS A:1, B:2, 2/2 um, stack 2, 1 dummy | stacked dummies |
| point_stack_pmos | PMOS A:1, B:1, 4/1.005 um in 2 fingers, stack 3, 2 dummies | stacked dummies with straps |
| point_pmos_two_rings | one PMOS, nwell ring 1 um clear, psub ring around it | a body ring drawn again and a ring around it |
| point_resarray_default | `ResArray()` | a resistor with the defaults |
| point_resarray_ring | 4 segments of 0.5 x 5 um, 1 dummy, psub ring 1 um clear | a ring of the user's own |
| point_resarray_dummy_net | the same with `dummy_net='DUM'` | dummies on a net of their own |
| point_resarray_body | 3 segments, 1 dummy, `body='SUB'` | the body apart from the dummies |
| point_resarray_w0p505 | 3 segments of 0.505 x 5.555 um, 1 dummy | an odd resistor width and length |
| point_resarray_rsil | 4 rsil segments of 0.5 x 21.84 um, 1 dummy | rsil at the default space |
| point_resarray_rsil_w0p505 | 3 rsil segments of 0.505 x 5.555 um, 1 dummy, `dummy_net='DUM'` | an odd rsil width and length, and the Metal2 join over rsil heads |
| point_resarray_rsil_merged | 4 rsil segments of 0.5 x 35 um, 1 dummy, `space=0.36` | merged EXTBlocks, as in the reference |
| point_cli_mirror, point_cli_diffpair, point_cli_centroid, point_cli_resarray | each subcommand with its defaults (`--units A=1,B=2` for centroid) | a user's first cell |
| point_cli_resarray_rsil | `resarray --device rsil` | the command's rsil |
| point_cli_pmos_ring | `mirror --device sg13_hv_pmos --ratio 1:3 --dummies 1 --ring psub:VSS` | a psub ring around a PMOS cell |
| point_cli_doc_mirror | the command example at the top of this note | the example as typed |
| point_cli_guardring | `guardring` with its defaults | a ring on its own |
| mirror_1x2_hvnmos_w4_l4_cascode_d1, resarray_8x_rppd_w0p5_l10_d2 | the README's Python and shell examples, run as typed in build/primitives/readme | the examples as typed, under their default names |

| point_cli_mirror, the command's mirror with its defaults and its body ring | point_stack_pmos, three devices in series a unit, two tied dummies at each end |
|---|---|
| ![point_cli_mirror](pictures/point_cli_mirror.png) | ![point_stack_pmos](pictures/point_stack_pmos.png) |

In `signoff run signoff/primitives.toml` on commit 67289e1 (after `make
primitives`) every point passed DRC, LVS and extraction, except the LVS of
point_cli_guardring. signoff's LVS refuses a cell with no device ("the
schematic holds no device"), so a lone ring cannot be matched there. That
item stands in signoff/pending with a reason that starts with 'tool:', and
the ring is signed off by signoff's DRC and by our guard ring rule, which
`make check-rings` runs on it (closed, contacted and on VSS). The list
without point_cli_doc_mirror, drawn with the library of 2113169 from before
this repair and run through `signoff run signoff/primitives.toml --only
drc,lvs` in a scratch worktree, failed LVS in 18 of the 21 cells that could
be compared (the README's mirror could not, because its old default name was
the test cell's mirror_1x2), and DRC found off-grid vias and metal and LU.a
or LU.b misses among them.

The four rsil points came later. `signoff run signoff/primitives.toml --only
drc,lvs,pex` on the tree that added them passed DRC, LVS and extraction on
all four, and on every other cell as before.

| mirror_1x2 | diffpair | centroid_1x4 |
|---|---|---|
| ![mirror_1x2](pictures/mirror_1x2.png) | ![diffpair](pictures/diffpair.png) | ![centroid_1x4](pictures/centroid_1x4.png) |

| resarray_8 | ring |
|---|---|
| ![resarray_8](pictures/resarray_8.png) | ![ring](pictures/ring.png) |

`make pictures` remakes these pictures from the GDS.

## Against the kit's PCells

tests/test_pcell_xor.py draws 57 points (15 sg13_hv_nmos, 15 sg13_hv_pmos,
14 rppd and 13 rsil) with our code and with IHP's SG13_dev PCells at the same
W, L and finger count, in one `klayout -zz -r floorbias/pcells.py` process
with KLAYOUT_PATH on the kit's klayout folder and KLAYOUT_PYTHONPATH on the
checkout (KLayout's Python does not read PYTHONPATH). The points hold the kit
minimum, the reference's sizes (10/10, 20/5 um in 2 fingers, 0.3/10, rppd
0.5 x 22.07 um and rsil 0.5 x 37.7 um, and the first pass's 20/10 um in 2
fingers, 4/1 and rppd 0.5 x 18.93 um), the test cells' sizes, 1, 2 and 4
fingers, and for rsil the PCell's default of 0.5 x 0.5 um and one of 0.5 x
560 um. Our drawing is
aligned on the lower left corner of its Activ (MOS) or PolyRes (rppd, rsil), and
Activ, GatPoly, ThickGateOx, pSD, nSD and NWell are XORed, with PolyRes,
SalBlock and EXTBlock as well for rppd and rsil, and RES for rsil. Contacts
and metal are our own routing and are not compared (the kit's rsil heads
carry one contact bar, ours a row of square contacts).

Our MOS units carry their gate contacts on a poly bus above the active, which
the PCell does not have. The comparison masks that bus, and the oxide,
implant and well around it, as a named region whose area the report gives
for each point. For the 20/10 um unit the GatPoly mask is 7.34 um2, and
5.14 um2 of it is poly that the PCell does not have (the rest is the PCell's
own gate end caps), which tests/test_pcell_xor.py holds for both devices.
Only shapes that we have and the PCell lacks are masked, and only those
joined to the device's shapes below the bus edge, so a stray shape lying
wholly above the edge still shows as a difference. Every point is equal
outside the mask. A copy of one point moved by one 5 nm grid step is reported as a
difference (0.04 um2 of Activ), which the test holds, and so is a copy of the
1 x 10 um rsil moved the same way (0.1 um2 each of RES and PolyRes), which
shows that the PCell draws both layers where we do. Every rsil point agreed
with the PCell on its first run.

The first run of this test found every rppd point different, on GatPoly by
exactly W x L and on EXTBlock by 0.049 um2. Our GatPoly ran under PolyRes over
the whole body and our EXTBlock was 20 nm wider at the four head corners. The
drawing was mended to the PCell's shapes (poly at the heads only, EXTBlock
narrowed to Rppd.b at the heads). The kit's DRC deck and its LVS deck's
device extraction gave the same result for the old and the new drawing, and
the reference's extracted netlist did not change. tests/cases/pcell_xor_known.txt
lists known differences, and it is empty now.

## The kit's LVS deck

signoff matches layouts with Magic and netgen. tests/test_kit_lvs.py also runs
the kit's KLayout deck (sg13g2.lvs, through its run_lvs.py) on each test
cell against its parameter netlist. The deck's exit code is 0 on a mismatch
too, so the verdict is read from its log and its .lvsdb, which must agree.
All five cells match ("Congratulations! Netlists match."). The netlist is
converted first by floorbias/kitlvs.py: kit devices called as subcircuits
become M and R elements, because the deck builds devices only from element
lines, and devices with every terminal on one net are left out, because the
deck purges such devices from the layout side only. The deck therefore does
not see dummies or rings, and it compares W and L but not the finger count.
Two wrong netlists of resarray_8 (one segment 19 um long, one segment left
out) are reported as mismatches, which the test holds, and so are two of
point_resarray_rsil (one segment 21.9 um long, and every segment named rppd).

The same test runs the deck on every parameter point and on the README's two
examples. Run on the cells of commit 67289e1, all of them matched but the
lone ring of point_cli_guardring, where the deck finds no device on either
side and writes no circuit cross-reference. The test holds that it reports
so, rather than a match.

## Drawing speed

`make bench-primitives` draws 200 sizes of each device with our code and with
the kit's PCells in one klayout process, and prints for each device the time
of the drawing calls on both sides and their ratio. It gates nothing.
tests/test_speed.py holds that the report adds up and that a bad count or a
missing kit library fails. The bench now draws rsil as well, and the figures
below are from before it did, over the three other devices. We ran it ten times on a clean clone of 11588e8,
each run pinned to one core with `taskset -c 6 make bench-primitives`:

| Device | Least kit/ours | Median | Greatest |
|---|---|---|---|
| sg13_hv_nmos | 2.8 | 3.6 | 6.2 |
| sg13_hv_pmos | 3.2 | 3.9 | 6.2 |
| rppd | 4.9 | 6.3 | 10.1 |
| all 600 devices | 3.5 | 4.3 | 6.5 |

Our 600 devices took 111 to 393 ms (median 190 ms) and the kit's 561 to
2554 ms (median 831 ms). The machine was shared with other work, and one slow
stretch inside a single loop moves a ratio a long way, so the medians are the
figures to quote.

As a second timing method, perf stat took the CPU time of whole klayout
processes that draw one side only (`-rd side=ours` or `-rd side=kit`, 200
sizes), less that of a process drawing one size of ours (2.32 s), which holds
the start-up and the loading of the kit's library. One run was

    TMPDIR=build/bench KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout KLAYOUT_PYTHONPATH=. taskset -c 6 \
        perf stat -x, -e task-clock klayout -zz -r floorbias/speed.py -rd count=200 -rd side=kit

and forty rounds of the three, interleaved, ran on the same clone right after
the ten runs above:

| 600 devices | Whole process, less start-up | speed.py's timer in the same runs |
|---|---|---|
| ours | 216 ms (standard error 57 ms) | 160 ms |
| kit | 1007 ms (standard error 86 ms) | 714 ms |
| kit/ours | 4.7 | 4.5 |

The two methods agree on the ratio within their spread. Both sides spend more
CPU time than their timed calls, the kit's about 0.3 s. After a run the kit's
library still holds every variant it made in its own layout (600 cells), and
we take the extra time on its side to be their clean-up at the end of the
process, which is an inference and was not measured on its own.

## The reference on the library

designs/iref/layout.py builds the reference from the same code: its NMOS core
row is a `CentroidArray` of M2:4, IOUT, M1 and IBN1 in centroid placement
(M2 M2 IOUT M1 IBN1 M2 M2), its PMOS row an interdigitated `CentroidArray` of
IBP0, M4, M3 and IBP1, Rs a `ResArray` and the four rings `GuardRing`s. These
rows are drawn with `route=False`, because the block runs its own channel of
tracks between the two rows.

`python3 -m floorbias.gdsxor A.gds B.gds [--top CELL]` (or `make xor A=...
B=...`) XORs every layer and datatype of two top cells and compares their
labels by layer, text and place. It prints each difference and exits with 1
on any, and with 2 on a file or cell it cannot read. We built the reference
with `make iref` in clones of three commits and compared them with the tool as
committed in 11588e8:

| A | B | Result |
|---|---|---|
| 0131281, before the library | a449b3f, the reference first drawn on these classes | differs only on GatPoly (94.650 um2, the ten Rs bodies of 0.5 x 18.93 um) and EXTBlock (0.488 um2, their head corners), which is the rppd mend above |
| a449b3f | c26a72d | equal, 16 layers and 11 labels |

Every other layer and label of the first pair is equal. The five test cells
of `make primitives` are also equal between a449b3f and c26a72d, and all 28
GDS that `make primitives` writes at 35dc758 (test cells, parameter points
and the README's two examples) equal those of c26a72d.
