* op testbench of iref as xschem writes it, without the subcircuits
**.subckt op
VSUP VSUP 0 {vdd}
Vidd VSUP VDD 0
x1 VDD 0 IOUT IBN1 IBP0 IBP1 iref
BSNK SNKRET 0 V = max(V(VSUP) - 1.0, 0) m=1
BSRC SRCRET 0 V = min(1.0, V(VSUP)) m=1
Viout SNKRET IOUT 0
Vibn1 SNKRET IBN1 0
Vibp0 IBP0 SRCRET 0
Vibp1 IBP1 SRCRET 0
**** begin user architecture code


.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ




.param vdd=3.3
* No .temp line: the runner sets the temperature, and ngspice defaults to 27 C.
* Newton and stepping often fail at -40 C, and the default transient op (10 us, trap)
* then returns an unsettled state. A 200 us gear run settles to the power-up point.
.option method=gear
* The first operating point starts near the working state. From a cold start
* the solver once accepted a state with the sinks on and the sources off
* (line, tt_res_bcs, -40 C), which no supply can hold.
.nodeset v(x1.ng)=0.9 v(x1.pg)={vdd-1.2} v(x1.sn)={vdd}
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


**** end user architecture code
**.ends
.end
