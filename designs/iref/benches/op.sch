v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of iref: output currents and supply current in uA} -420 -320 0 0 0.4 0.4 {}
T {Loads hang from VSUP ahead of Vidd, so idd holds the block's own current only} -420 -280 0 0 0.3 0.3 {}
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
C {code_shown.sym} -420 200 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 100 200 0 0 {name=CONTROL only_toplevel=true
value="
.param vdd=3.3
* No .temp line: the runner sets the temperature, and ngspice defaults to 27 C.
* Newton and stepping often fail at -40 C, and the default transient op (10 us, trap)
* then returns an unsettled state. A 200 us gear run settles to the power-up point.
.option method=gear
* The first operating point starts near the working state. From a cold start
* the solver once accepted a state with the sinks on and the sources off
* (line, tt_res_bcs, -40 C), which no supply can hold.
.nodeset v(x1.ng)=0.9 v(x1.pg)=\{vdd-1.2\} v(x1.sn)=\{vdd\}
.control
set num_threads=1
optran 1 1 1 100n 200u 0
op
let sink = i(viout)*1e6
let sink_bn1 = i(vibn1)*1e6
let source = i(vibp0)*1e6
let source_bp1 = i(vibp1)*1e6
let supply = i(vidd)*1e6
echo iout = $&sink
echo iout = $&sink_bn1
echo iout = $&source
echo iout = $&source_bp1
echo iout_sink = $&sink
echo iout_source = $&source
echo idd = $&supply
.endc
"}
