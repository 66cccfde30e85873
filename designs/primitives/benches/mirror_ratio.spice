* mirror_1x2: output current against twice the input current
* The cascode gate sits 0.5 V above IN, so each lower device keeps about
* 0.3 V across it after the cascode's own threshold and body effect.
X1 IN OUT CASC VSS mirror_1x2
IIN VDD IN DC 2u
VDD VDD 0 DC {vdd}
VSS VSS 0 0
BCASC CASC 0 V = V(IN) + 0.5
VOUT OUT 0 DC {vdd / 2}

.control
set num_threads=1
op
let ratio_error = (-i(vout) / 2u / 2 - 1) * 100
echo in_v = $&v(in)
echo ratio_error = $&ratio_error
.endc
.end
