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
