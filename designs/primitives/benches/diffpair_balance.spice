* diffpair: drain currents of the two sides with both gates at one voltage
X1 IN IN DRAINP DRAINN TAIL VSS diffpair
VIN IN 0 DC {vdd / 2}
ITAIL TAIL VSS DC 4u
VSS VSS 0 0
VDRAINP DRAINP 0 DC {vdd - 0.5}
VDRAINN DRAINN 0 DC {vdd - 0.5}

.control
set num_threads=1
op
let balance_error = (i(vdrainp) / i(vdrainn) - 1) * 100
echo tail_v = $&v(tail)
echo balance_error = $&balance_error
.endc
.end
