# iref: 1 uA self-biased current reference

iref is a resistor-degenerated self-biased Widlar source (a beta multiplier) on
the SG13G2 thick-oxide devices, with a start-up circuit and four 1 uA bias
outputs. It follows Section 2.2.1 of the thesis (Analysis and Design of a
Bandgap, Current Source and LDO Regulator for a PMIC, Eq. 2.18 and Fig. 8),
moved onto sg13_hv_nmos, sg13_hv_pmos and rppd. The block runs from a 2.7 to
3.6 V rail over -40 to 125 C.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and NMOS sources |
| IOUT | output, sink | main output, 1 uA into the block |
| IBN1 | output, sink | bias distribution, 1 uA into the block |
| IBP0 | output, source | bias distribution, 1 uA out of the block |
| IBP1 | output, source | bias distribution, 1 uA out of the block |

The inner nets NG (NMOS gate), PG (PMOS gate), RS (source of M2 on Rs) and SN
(start-up sense node) are labelled in the top cell, so a testbench can probe
them on the extracted netlist and under a layout fault.

## How it works

M1 is a diode-connected NMOS unit. M2 is four such units in parallel (K = 4),
its gate on NG and its source on Rs. The PMOS pair M3/M4 is a 1:1 mirror, so
both branches carry the same current. With the square law and equal
thresholds, Eq. 2.18 gives

    I = 2 / (un*Cox*S*Rs^2) * (1 - 1/sqrt(K))^2

and with K = 4 the last factor is 0.25. The current depends on Rs and the
NMOS beta but not on VDD. Our devices run in moderate inversion, and M2 sees
some body effect, so the plain equation is only a guide. The current is
centred in ngspice by the length of the Rs segments.

The outputs copy the core. IOUT and IBN1 are NMOS units on NG, IBP0 and IBP1
are PMOS units on PG.

### Unit and sizes

Every core and output transistor is a unit of two series devices, each
w = 20 um, l = 10 um in 2 fingers. The kit's hv models and PCells stop at
l = 10 um and 10 um per finger, so a longer channel has to be a series stack,
and the library refuses anything outside that range. M2 is four separate
units in the schematic and in the layout (no m=), so the unit count shows up
in LVS.

Rs is eight rppd segments of w = 0.5 um in series. The schematic carries the
same eight segments as the layout, because each segment adds two contact
heads.

### Start-up

In the zero-current state NG sits at VSS and PG at VDD. The start-up senses
this on SN:

- a long NMOS chain with its gates on VDD pulls SN down. It conducts from VDD
  whether or not the core runs, so the zero state can't hold SN up;
- an injector PMOS (gate SN, source VDD) pushes current into NG while SN is
  low;
- a PMOS copy of the core current (gate PG) lifts SN once the core runs, and
  the injector turns off;
- a MOS capacitor from SN to VSS holds SN low through a fast supply ramp,
  because the injector's gate capacitance couples SN up with VDD.

We don't bias the pull-down from a copy of the core current. In the zero
state such a device is off too, nothing lowers SN, and the zero state would
persist.

## Layout

designs/iref/layout.py draws the block from the floorbias primitives
(`make iref` writes build/gds/iref.gds). The NMOS units sit in one row inside a
psub guard ring, in the order dummy, M2, M2, IOUT, M1, IBN1, M2, M2, dummy,
so M1 lies at the centroid of M2 and the two sinks sit on either side of M1.
The PMOS units sit in one row inside an n-well guard ring, in the order
dummy, IBP0, M4, M3, IBP1, dummy, with the start-up copy and injector at the
right end. The pull-down chain is folded into three strips under the NMOS
row, and the Rs array and the sense capacitor stand in a column at the right
end of the NMOS region.

Each unit has its source rail at the bottom, its drain rail at the top and
its gate pads under the drain rail. The stack's middle node is strapped on
Metal2. Gates of a row are joined by a Metal2 line over the gate pads, drains
go up or down on Metal2 to eight Metal3 tracks that run in a channel between
the two rings, and the ports are labelled on those tracks (VDD and VSS on the
rings).

LVS drops shorted dummies and extraction ignores them, so neither would
notice a missing one. A layout rule that counts the dummies at each row end,
with the unit's size and pitch, is planned and stands in signoff/pending
until it exists.

## Testbenches

Every testbench is an xschem schematic in designs/iref/benches, netlisted by
`make netlist` into a plain ngspice deck. The block's VDD pin is fed through
its own 0 V source, and `idd` is read from that source alone. Each sink
output is returned to max(V(VSUP) - 1.0 V, 0) and each source output drives
min(1.0 V, V(VSUP)), so no load can forward-bias an output junction while the
supply ramps. signoff replaces the deck's model lines and temperature with
those of each corner.

| Bench | State | Figures |
|---|---|---|
| op | built | `iout` for IOUT, IBN1, IBP0 and IBP1, `iout_sink`, `iout_source`, `idd`, in uA |
| line, startup, hold, drift | not built yet | listed in signoff/pending |

Two rules are fixed for the startup and hold testbenches before they are
drawn. First, the final value of every one of the four outputs is tested
before any `settle` is printed, and a run where one output fails prints no
`settle` at all, so a dead output fails the row instead of dropping out of
it. Second, the hold testbench also starts once with SN at VDD as well as NG
at VSS and PG at VDD, the zero state that leakage can leave behind on a slow
supply.

## Measured figures

The rows below were measured by `signoff run signoff/iref.toml` on commit
5612d8f (the `.ci/run` of that commit on a clean clone, two cores), on the
netlist that Magic extracted from build/gds/iref.gds with wiring capacitance
and resistance (1388 fF and 564 resistors). Every corner of the
specification was run: the five MOS corners crossed with the three passive
corners, at the temperatures and supplies each row asks for.

| Row | Limit | Worst value | Where |
|---|---|---|---|
| Output current, typical | 0.95 to 1.05 uA | 0.9954 to 1.0045 uA | tt, 27 C, 3.3 V |
| Output current, all corners | 0.4 to 2.5 uA | 0.7304 to 1.4930 uA | low at ff_res_wcs, -40 C, 2.7 V |
| Supply current | at most 8 uA | 5.999 uA | ss_res_bcs, 125 C, 3.6 V |
| Mismatch, IOUT | sigma/mean at most 3 % | 1.22 % | tt, 27 C, 3.3 V, 40 seeds |
| Mismatch, IBP0 | sigma/mean at most 3 % | 0.85 % | tt, 27 C, 3.3 V, 40 seeds |
| Area (stretch) | at most 10000 um2 | 22031 um2 | bounding box |

At tt the sinks give 1.0045 and 1.0042 uA and the sources 0.9954 uA, so the
four outputs spread by 0.9 %. The line, start-up, hold and drift rows have no
testbench yet and stand in signoff/pending.

The op testbench finds its operating point with a 200 us gear transient from
power-up (`optran`), because Newton iteration and gmin and source stepping
fail at -40 C on the 104-device pull-down chain. signoff notes this on every
run. In the schematic runs of the corner study, all 135 points then landed on
the running state of the core.

## Unit choice

We compared three units, each with K = 4, the same start-up and the same
8-segment Rs, whose segment length was retuned for a 1.00 uA mean at tt,
27 C, 3.3 V. The table was written by `python3 designs/iref/study/candidates.py`
on the schematic (ngspice 45, kit models). Line sensitivity is the worst
output over the 15 corners at -40, 27 and 125 C, once with the outputs held
at fixed voltages (core alone) and once with the op testbench loads. Mismatch
is sigma/mean over 40 fixed seeds at tt, 27 C, 3.3 V, for two seed sets. The
area is the sum of the bounding boxes of the devices as our library draws
them (core, outputs and start-up, no dummies, rings or routing).

| Unit | A: 10/10 um | B: 20/10 um, 2 fingers | C: 2 x 20/10 um in series |
|---|---|---|---|
| Rs segment length (um) | 19.28 | 15.56 | 18.93 |
| Output spread at tt (%) | 1.50 | 1.79 | 0.89 |
| Outputs over 15 corners, 27 C, 3.3 V (uA) | 0.848 to 1.196 | 0.859 to 1.183 | 0.851 to 1.195 |
| Line, core alone (%/V) | 1.85 | 2.09 | 1.31 |
| Line, loaded (%/V) | 2.89 | 3.29 | 2.00 |
| IOUT mismatch, seeds 1 to 40 / 101 to 140 (%) | 2.26 / 2.38 | 2.18 / 1.62 | 1.43 / 1.47 |
| IBP0 mismatch, seeds 1 to 40 / 101 to 140 (%) | 1.32 / 1.65 | 1.23 / 0.93 | 1.02 / 0.98 |
| Device area (um2) | 4587 | 5870 | 8575 |

Every worst line figure is at ff_res_wcs, -40 C, on IOUT. A sits at 2.89 %/V
against the 3 %/V limit once loaded, with no room for extraction, and B
misses it in 10 of 45 loaded sweeps. C keeps 1 %/V of margin and halves the
mismatch of A, at 1.9 times its device area, so we chose C.

## Start-up runs

These runs were made on the schematic in a scratch testbench (gear, loads
clipped to the rails, 200 us after the ramp), before the startup and hold
testbenches exist. Settle is the time after the ramp (or release) at which
every output last enters the band above 90 % of its final value.

| Run | Worst settle |
|---|---|
| 1 us ramp, 15 corners x 3 temperatures x 2.7 and 3.6 V | 0.16 us |
| 1 ms ramp, the same 90 points | 0 us |
| NG and PG held at their zero-current values, SN free, 90 points | 0.45 us |
| NG, PG and SN all held at their zero-current values, 90 points | 21.8 us (ss_res_bcs, 125 C, 2.7 V) |

Every run ended within 2 % of its operating point. The last row is the case
where leakage has carried SN up to VDD. The pull-down then has to discharge
the sense capacitor before the injector fires, which takes most of the 21.8
us. During start-up IOUT overshoots briefly to about 37 uA. No row of the
specification limits that, but a block biased from IOUT will see it.

Start-up figures at the corners that set them:

| Figure | Budget | Value |
|---|---|---|
| Pull-down current, ff, -40 C, 3.6 V | at most 0.2 uA | 0.181 uA |
| Injector leakage after start-up, ff, 125 C, 3.6 V | under 0.5 % of the core | 0.16 nA (0.013 %) |
| SN peak after a 1 us ramp to 3.6 V, injector disconnected | low enough to fire the injector | 1.23 V |

## Design-review runs

R2, supply current: `python3 designs/iref/study/branches.py`, op at
ss_res_bcs, 125 C, 3.6 V on the schematic with the op testbench loads.

| Branch from VDD | Current (uA) |
|---|---|
| M4 | 1.4792 |
| M3 | 1.4810 |
| IBP0 output | 1.4809 |
| IBP1 output | 1.4809 |
| start-up copy | 0.0798 |
| injector | 0.00002 |
| sum | 6.0018 |
| `idd` | 6.0023 (+0.01 %) |
| `idd` with the IOUT load removed | 6.0023 (0.00 %) |

R6, Rs segments: op at tt, 27 C, 3.3 V. The schematic columns come from
`python3 designs/iref/study/segments.py`, and the extracted column from
`signoff sim signoff/iref.toml op --corner tt` with wire resistance
extracted.

| Output | 8 segments, schematic (uA) | one 151.44 um device, schematic (uA) | 8 segments, extracted (uA) |
|---|---|---|---|
| IOUT | 1.00456 | 1.02346 | 1.00451 |
| IBN1 | 1.00456 | 1.02346 | 1.00418 |
| IBP0 | 0.99567 | 1.01444 | 0.99540 |
| IBP1 | 0.99567 | 1.01444 | 0.99540 |

One long device would read 1.9 % high, which is the contact-head resistance
that the 8-segment schematic carries. Extraction moves the outputs by less
than 0.04 %.

## Area

The block is 431.5 x 51.1 um (22031 um2), against 10000 um2 in the stretch
row. The devices of the chosen unit with the start-up take 8575 um2 by the
study above, so even a dense floorplan would miss the row. The rest of the
area is the one-row floorplan, the two rings and the routing channel. The
stretch row gates nothing, and the miss stands in signoff/pending.
