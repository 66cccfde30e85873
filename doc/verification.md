# Own layout rules and planted faults

signoff runs the kit's DRC deck, Magic and netgen LVS, extraction and our
testbenches. Four things lie outside what it can see, so we hold them with
rules of our own: a guard ring is only a wire to R/C extraction, the kit's
LU.b passes a long N+ strip as soon as one end is near a tie, the kit's
wide-metal spacing leaves out some pairs that its rule text covers, and LVS
drops shorted dummies. `make check-rules` runs the rules on
build/gds/iref.gds and on the five primitive test cells, LU.b and the
wide-metal rules on the parameter points as well, and `make test` (CI) runs
it before pytest.

A layout without the layers a rule reads fails as a check that could not
run, with exit code 2 and the reason. LU.b needs Activ, the wide-metal rules
need at least one of Metal1 to Metal5 or TopMetal2, and the dummy rule needs
Activ or PolyRes. The ring rule reports such a layout as "ring open".

## Guard rings

`python -m floorbias.rules.rings GDS --ring KIND:NET ...` finds every Activ
loop (an Activ polygon with a hole, GatPoly taken out) and holds each
declared ring to three things:

- Closed: its Activ and its Metal1 each go all the way round. A gap of one
  5 nm grid step in either layer fails.
- Contacted: every point of the ring's centre line lies within 0.25 um of a
  contact under the ring's Metal1 (the larger of the x and y offsets).
  GuardRing's worst case is 0.175 um, at the corner where a column of contacts
  stops short of the corner row, and one contact left out of a side gives
  0.26 um, which fails.
- Tied: tracing Activ, Cont, Metal1, Via1, Metal2, Via2 and Metal3 from the
  ring reaches labels of exactly the declared net and of no other.

A psub ring is P+ (all of it under pSD, none in NWell) and an nwell ring is
N+ in NWell. A declared ring that is missing or open fails with "ring open",
and a ring that nobody declared fails as well. The declarations for our
cells are in the `check-rings` rule of the Makefile.

| GDS | Ring | Worst distance to a contact |
|---|---|---|
| iref | psub VSS | 0.140 um |
| iref | nwell VDD | 0.098 um |
| mirror_1x2 | psub VSS | 0.090 um |
| diffpair | psub VSS | 0.128 um |
| centroid_1x4 | nwell VDD | 0.148 um |
| resarray_8 | psub VSS | 0.098 um |
| ring | nwell VDD, psub VSS | 0.158 um, 0.163 um |
| point_cli_guardring | psub VSS | 0.110 um |

Every ring is closed in both layers and carries only its own net (`make
check-rings` on commit 9099786, and on 67289e1 for point_cli_guardring).
point_cli_guardring is the cell of `python -m floorbias.cell guardring`, a
ring with no device inside. signoff's LVS cannot match a cell without a
device, so this rule and signoff's DRC sign it off, and its LVS stands in
signoff/pending. tests/cases/rings_hand.txt is a ring typed
out as coordinates in GDS text form, not drawn by GuardRing, with contacts at
0.42 um pitch. The check passes it at 0.130 um.

## Latch-up, LU.b

The kit's rule text asks that every part of an N+ area outside a well lies
within 20 um of a substrate tie. The kit deck implements it as an N+ shape
that does not touch the ties grown by 20 um, so a shape passes as soon as any
part of it is near a tie (design review R9). `python -m
floorbias.rules.latchup GDS ...` takes the kit's own layer definitions (N+
is Activ outside pSD and nSD.block in the substrate, a tie is Activ under pSD
in the substrate), grows the ties by a 20 um circle, and reports every part of
N+ left outside with its area and box.

The two cases of R9 are in tests/cases:

| Case | Ours | Kit deck |
|---|---|---|
| N+ strip 1 x 100 um, one tie 5 um off its end | fails, 85.000 um2 at x = 15 to 100 um | passes |
| N+ island 2 x 1 um, 41 um from the tie | fails, 2.000 um2 | fails |

By hand, the tie reaches 20 - 5 = 15 um along the strip, which leaves 85 x
1 um beyond it. An island whose farthest point is 20.00 um from a tie passes
and one at 20.01 um fails. The reference passes: its pull-down chain is
three N+ strips of about 360 x 0.3 um, and the psub ring runs along their
whole length, so no part lies more than 11.5 um from a tie. `make
check-latchup` also runs the rule on the parameter points of the primitive
sign-off and on the README's two examples (doc/library.md). Every one of them
passed when the rule was run on the cells built from commit 67289e1, because
each is drawn inside its body ring.

## Space beside wide metal

`python -m floorbias.rules.widemetal GDS ...` measures, for every line wider
than the rule's width, the space and the parallel run to each facing edge:

| Rule | Layer | Line wider than | Run over | Least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M1.f, Mn.f | Metal1 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um |

Wide lines are found by shrinking each layer by half the width and growing it
back, and the run is the overlap of two parallel edges. The reference and the
primitive cells pass, and so did the parameter points and the README's two
examples when the rule was run on the cells built from commit 67289e1. Their least Metal1 space beside a wide rail is exactly
0.220 um, because the library spaces its rails at M1.e, and no line is wider
than 10 um.

On one layout with a wide line and a narrow neighbour on each of Metal1 to
Metal5 and TopMetal2, the kit's deck (run_drc.py with the metal1, metaln and
topmetal2 tables) and ours report the same eight gaps with the same space,
run and place. The kit deck leaves out a gap whose far side is a wide line
too: two 0.5 um Metal2 lines 0.22 um apart over 3 um are not reported there,
though the rule text covers them, and ours reports them. That case is kept
in tests/test_rule_widemetal.py as a listed miss of the kit deck. The kit
also leaves TopMetal2 under IND (27/0) out of TM2.bR, which ours does not
read, and none of our cells draws IND.

## Dummies

LVS drops a shorted dummy and R/C extraction does not see one, so a drawing
that loses its dummies passes signoff. `python -m floorbias.rules.dummies
GDS --row KIND:COUNT ...` finds every row in the flattened layout (two or
more MOS units of one size on one band, or rppd or rsil segments of one size, at an
even pitch) and holds each declared row to exactly COUNT tied dummies at
each end. A dummy is tied when every terminal (source, drain and gates, or
both heads) has a contact under one Metal1 shape, and it must have the live
units' size and lie on their pitch to the grid step. A single unit, such as
each start-up device of the reference, is no row. A segment whose body lies
under RES is rsil, any other rppd.

| GDS | Rows found and declared |
|---|---|
| iref | nmos (7 live units, pitch 21.660 um), pmos (4), rppd (8, pitch 1.320 um), rsil (15, pitch 0.860 um), one dummy at each end of each |
| mirror_1x2 | two nmos rows of 3, one dummy at each end |
| diffpair | nmos, 4 live units, one dummy at each end |
| centroid_1x4 | pmos, 5 live units, one dummy at each end |
| resarray_8 | rppd, 8 live segments, two dummies at each end |
| ring | no row |

We deleted the right-end dummy of iref's NMOS row, PMOS row, rppd segments
and rsil segments, one at a time, from the build/gds/iref.gds of d850ad1 (the
rightmost instance in the row's cell, removed with klayout.db into a scratch
folder), and ran `python -m floorbias.rules.dummies GDS --row nmos:1 --row
pmos:1 --row rppd:1 --row rsil:1` on each copy. Each copy failed with exit
code 1 on its own row ("dummies 1 left and 0 right, declared 1: FAIL (right
end 0 of 1 dummies, ...") and passed the other three, and the unchanged GDS
passed. The same study on the first pass's layout (c26a72d) gave the same
verdicts. Rows
that run along y are not looked for, and such a row fails as a declaration
that matches nothing.

## Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the
project, rebuilds, and holds against the check named in its [[fault]] entry.
A fault counts only if an item that passes in the clean run fails with the
patch.

| Fault | What the patch does | Must fail |
|---|---|---|
| rs_half_shorted | a Metal1 bar along the heads joins PLUS to T4, so segments 1 to 4 of Rs are shorted | spec:iout_typ |
| startup_open_hold | the injector's drain is left off NG | spec:startup_hold_sentinel |
| startup_open_ramp | the same patch | spec:startup_ramp_sentinel |
| ratio_k1 | the drains of three of the four M2 units are left off PG, so the ratio device works as one unit (K = 1) | spec:iout_typ |
| mirror_double_width | the IOUT device drawn as two units in parallel | spec:iout_typ |
| ring_broken | a 0.2 um slot across one side of every GuardRing, in Activ and Metal1 | `make check-rings`, which must print "ring open" |
| resarray_drop_segment | one segment deleted from every ResArray drawing, the netlist unchanged | lvs of signoff/primitives.toml |

The two start-up faults are judged at one point each, tt, 27 C, 2.7 V (with
a 1 us ramp for the ramp row), by the sentinel rows startup_ramp_sentinel
and startup_hold_sentinel of signoff/iref.toml. These have the figure and
limit of the full rows, share their runs on the clean design, and let each
fault run one transient instead of the 180 or 90 of the full row. The other
faults fail iout_typ, which is one point already.

The figures below come from the faults check of the `.ci/run` of d850ad1,
which runs each patched copy through the row its entry names
(build/signoff/iref/faults/NAME/run.log). The rs_half_shorted patch shorts
four of the eight rppd segments, which leaves 54 % of Rs with the rsil
section. iout_typ at tt, 27 C, 3.3 V then reads 2.642 to 2.656 uA on the four
outputs, 2.65 times the clean design's 0.993 to 1.001 uA. The square law
would give 3.4 times for that Rs and weak inversion 1.85 times, and our core,
in moderate inversion, lands in between. With IOUT doubled the IOUT sink
reads 2.00 uA and the other outputs stay at 0.994 to 1.001 uA.

With K = 1 the outputs read 0.0802 uA on the two sources and 0.0971 uA on the
two sinks, so iout_typ fails. On the first pass (c26a72d) a rerun of this
fault's deck with the injector held off gave 0.0048 uA, so there the current
was held by the partly-on start-up. That rerun was not repeated on the second
pass, so what holds the 0.08 uA here is not measured.

With the injector open, neither sentinel run prints a settle, and the
outputs end within 4 pA of zero after the ramp.

A dead run used to make floorbias.measure exit with 1. signoff counts a post
script that fails as a run it could not make, and a fault caught only by such
an error is no catch. The script now prints its reasons and no figure and
exits with 0, so signoff counts a missed row. It still exits with 2 on a
table it cannot read.
