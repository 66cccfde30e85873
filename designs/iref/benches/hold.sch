v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Hold of iref: NG at VSS and PG at VDD by .ic, released at t = 0, run 200 us} -420 -320 0 0 0.4 0.4 {}
T {settle (us) of each output comes from floorbias.measure, run after the deck} -420 -280 0 0 0.3 0.3 {}
T {Loads hang from VSUP ahead of Vidd and are clipped to the rails} -420 -250 0 0 0.3 0.3 {}
C {vsource.sym} -400 0 0 0 {name=VSUP value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l1 sig_type=std_logic lab=VSUP}
C {lab_pin.sym} -400 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {ammeter.sym} -250 0 0 0 {name=Vidd savecurrent=false}
C {lab_pin.sym} -250 -30 0 0 {name=l3 sig_type=std_logic lab=VSUP}
C {lab_pin.sym} -250 30 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {designs/iref/iref.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l6 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 -40 0 1 {name=l7 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 100 -20 0 1 {name=l8 sig_type=std_logic lab=IBN1}
C {lab_pin.sym} 100 20 0 1 {name=l9 sig_type=std_logic lab=IBP0}
C {lab_pin.sym} 100 40 0 1 {name=l10 sig_type=std_logic lab=IBP1}
C {bsource.sym} 300 -150 0 0 {name=BSNK VAR=V FUNC="max(V(VSUP) - 1.0, 0)" m=1}
C {lab_pin.sym} 300 -180 0 0 {name=l11 sig_type=std_logic lab=SNKRET}
C {lab_pin.sym} 300 -120 0 0 {name=l12 sig_type=std_logic lab=0}
C {bsource.sym} 450 -150 0 0 {name=BSRC VAR=V FUNC="min(1.0, V(VSUP))" m=1}
C {lab_pin.sym} 450 -180 0 0 {name=l13 sig_type=std_logic lab=SRCRET}
C {lab_pin.sym} 450 -120 0 0 {name=l14 sig_type=std_logic lab=0}
C {ammeter.sym} 300 100 0 0 {name=Viout savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=l15 sig_type=std_logic lab=SNKRET}
C {lab_pin.sym} 300 130 0 0 {name=l16 sig_type=std_logic lab=IOUT}
C {ammeter.sym} 400 100 0 0 {name=Vibn1 savecurrent=false}
C {lab_pin.sym} 400 70 0 0 {name=l17 sig_type=std_logic lab=SNKRET}
C {lab_pin.sym} 400 130 0 0 {name=l18 sig_type=std_logic lab=IBN1}
C {ammeter.sym} 500 100 0 0 {name=Vibp0 savecurrent=false}
C {lab_pin.sym} 500 70 0 0 {name=l19 sig_type=std_logic lab=IBP0}
C {lab_pin.sym} 500 130 0 0 {name=l20 sig_type=std_logic lab=SRCRET}
C {ammeter.sym} 600 100 0 0 {name=Vibp1 savecurrent=false}
C {lab_pin.sym} 600 70 0 0 {name=l21 sig_type=std_logic lab=IBP1}
C {lab_pin.sym} 600 130 0 0 {name=l22 sig_type=std_logic lab=SRCRET}
C {code_shown.sym} -420 260 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 100 260 0 0 {name=CONTROL only_toplevel=true
value="
.param vdd=3.3 sense_high=0
* NG and PG start from the zero state, SN from 0 V or, with sense_high=1, from
* vdd. The .ic holds them only while the initial operating point is found.
.ic v(x1.ng)=0 v(x1.pg)=\{vdd\} v(x1.sn)=\{vdd*sense_high\}
* pivtol and the 1 us step limit as in the startup testbench
* rshunt puts 1 TOhm from every node to ground (a few pA, about 0.01 % of the
* outputs). Without it the held operating point at -40 C often fell back to
* a transient from power-up, which ignores the .ic.
* reltol is half that of the startup testbench. With 2e-4 the second start
* at ss_res_wcs, -40 C, 2.7 V stopped in the solver at 14.318 us in one CI
* run and in 3 of 1000 reordered netlists (designs/iref/study/reorder.py).
.option method=gear pivtol=1e-18 reltol=1e-4 rshunt=1e12
* For the first half microsecond after the release the block draws only nA and
* the step doubles from 1 ns. On some extractions the step after 256 ns then
* stopped with timestep too small, so VSTEP puts a corner every 0.1 us up to
* 2 us, which holds the step there to 0.1 us.
VSTEP step 0 PWL(0u 0 0.1u 0 0.2u 0 0.3u 0 0.4u 0 0.5u 0 0.6u 0 0.7u 0 0.8u 0 0.9u 0 1u 0 1.1u 0 1.2u 0 1.3u 0 1.4u 0 1.5u 0 1.6u 0 1.7u 0 1.8u 0 1.9u 0 2u 0)
RSTEP step 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
optran 1 1 1 100n 200u 0

* operating point with the core running
op
let op_iout = i(viout)
let op_ibn1 = i(vibn1)
let op_ibp0 = i(vibp0)
let op_ibp1 = i(vibp1)
echo start = 0 > op.txt
echo IOUT = $&op_iout >> op.txt
echo IBN1 = $&op_ibn1 >> op.txt
echo IBP0 = $&op_ibp0 >> op.txt
echo IBP1 = $&op_ibp1 >> op.txt

* release from the zero state, SN low, then SN high
tran 100n 200u 0 1u
wrdata hold.txt i(viout) i(vibn1) i(vibp0) i(vibp1)
alterparam sense_high=1
reset
tran 100n 200u 0 1u
wrdata hold_sense_high.txt i(viout) i(vibn1) i(vibp0) i(vibp1)
.endc
"}
