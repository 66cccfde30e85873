# iref datasheet

This file is written by `python3 -m floorbias.datasheet /tmp/ci4/build/signoff/iref --also build/datasheet/drift` (`make datasheet`). Change the generator or the run, not this file.

iref is a 1 uA self-biased current reference (a beta multiplier) on the SG13G2 thick-oxide devices. It runs from a 2.7 to 3.6 V supply over -40 to 125 C and has two sink and two source outputs of 1 uA each. Its design is described in [iref.md](iref.md).

![Layout of iref](pictures/iref-layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate and NMOS sources |
| IOUT | output, sink | main output, 1 uA into the block |
| IBN1 | output, sink | bias distribution, 1 uA into the block |
| IBP0 | output, source | bias distribution, 1 uA out of the block |
| IBP1 | output, source | bias distribution, 1 uA out of the block |

## Specification

The rows are measured on the extracted layout netlist (with wiring resistance and capacitance). The worst value is the one closest to a limit, or furthest past it, and the corner is where it was found. Stretch rows are printed but gate nothing.

| Row | Limit | Worst | Unit | Corner | Status |
|---|---|---|---|---|---|
| Output current at 3.3 V, 27 C, typical corner | at least 0.95, at most 1.05 | 0.99338 | uA | tt, 27 C, 3.3 V | met |
| Output current over MOS and resistor corners, -40 to 125 C, 2.7 to 3.6 V | at least 0.4, at most 2.5 | 0.74126 | uA | ff_res_wcs, -40 C, 2.7 V | met |
| Line sensitivity from 2.7 to 3.6 V | at most 3 | 1.6561 | %/V | ff_res_wcs, -40 C | met |
| Start-up to 90 % of final current after a 1 us or 1 ms supply ramp | at most 50 | 15.813 | us | ss_res_wcs, ramp=1u, 125 C, 2.7 V | met |
| Start-up to 90 % of final current from the held zero-current state | at most 50 | 19.993 | us | ss_res_wcs, 125 C, 2.7 V | met |
| Mismatch of the sink output, sigma/mean over 40 fixed-seed runs | at most 0.03 | 0.015609 |  | tt, 27 C, 3.3 V, sigma/mean of 40 samples | met |
| Mismatch of the source output, sigma/mean over 40 fixed-seed runs | at most 0.03 | 0.0113 |  | tt, 27 C, 3.3 V, sigma/mean of 40 samples | met |
| Total supply current at 3.6 V, 125 C, worst corner | at most 8 | 6.3614 | uA | ss_res_bcs, 125 C, 3.6 V | met |
| Temperature drift at the typical corner, -40 to 125 C | at most 2000 | 1916.7 | ppm/C | tt | met (stretch) |
| Area of the reference | at most 10000 | 9952.8 | um2 | the bounding box of iref | met (stretch) |
| Start-up after a 1 us ramp to 2.7 V at 27 C, typical corner | at most 50 | 11.971 | us | tt, ramp=1u, 27 C, 2.7 V | met |
| Start-up from the held zero-current state at 2.7 V, 27 C, typical corner | at most 50 | 15.011 | us | tt, 27 C, 2.7 V | met |
| Output peak over final current after a 1 us or 1 ms supply ramp | at most 3 | 2.086 |  | ff_res_wcs, ramp=1u, -40 C, 3.6 V | met (stretch) |

## Characteristics

The curves below are taken from the tables that the testbenches write in the run folders, at the typical resistor corner.

### Output current against temperature

![IOUT against temperature at each MOS corner](pictures/datasheet-drift.png)

IOUT from the rising sweep of the drift testbench at 3.3 V, at each MOS corner (run folders: /tmp/ci4/build/signoff/iref, build/datasheet/drift).

### Output current against supply

![IOUT against supply at tt](pictures/datasheet-line.png)

IOUT from the rising sweep of the line testbench at tt, at -40, 27 and 125 C.

### Start-up

![Start-up after a 1 us ramp](pictures/datasheet-startup.png)

IOUT and IBP0 of the startup testbench at tt and 27 C, with the supply ramped from 0 V in 1 us. IOUT peaks at 0.994 uA at 2.7 V and 1.1 uA at 3.6 V. Every output stays within 10 % of its final value from 13.3 us (2.7 V) and 9.8 us (3.6 V) after the start of the ramp. The start-up rows of the specification ask only for 90 % of the final value, with no upper bound, so their settle figures do not see an overshoot.

The table gives the greatest peak of any output, and the greatest overshoot (peak over final value), over every corner and temperature of the startup runs.

| Ramp | Supply | Peak (uA) | Where | Overshoot | Where |
|---|---|---|---|---|---|
| 1 us | 2.7 V | 1.46 | ss_res_bcs, 125 C | 1.12 | ff_res_wcs, -40 C |
| 1 us | 3.6 V | 1.58 | ff_res_wcs, -40 C | 2.09 | ff_res_wcs, -40 C |
| 1 ms | 2.7 V | 1.46 | ss_res_bcs, 125 C | 1.00 | ff, -40 C |
| 1 ms | 3.6 V | 1.47 | ss_res_bcs, 125 C | 1.00 | fs_res_wcs, -40 C |

### Mismatch

![Mismatch samples](pictures/datasheet-mismatch.png)

The histogram holds the values that the op testbench printed in each of the 40 samples at tt, 27 C, 3.3 V. sigma/mean is 0.015609 (1.56 %) for iout_sink and 0.0113 (1.13 %) for iout_source. Both were recomputed here from the samples and agree with values.csv.

## Source of the figures

| Run folder | Used for | Commit | Commit date | values.csv written |
|---|---|---|---|---|
| /tmp/ci4/build/signoff/iref | specification and mismatch; drift at tt; line at -40 C, 27 C, 125 C; start-up at 2.7 V, 3.6 V | d850ad1b1c48 | 2026-12-25 13:18:54 +0000 | 2026-12-25 13:24 UTC |
| build/datasheet/drift | drift at ss, ff, sf, fs | cbbc74afc51d | 2026-12-25 13:27:44 +0000 | 2026-12-25 13:28 UTC |

The commit and its state are read from the checkout that holds each run folder when this file is generated, so a checkout that has moved on since the run shows its new commit.
