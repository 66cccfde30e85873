* centroid_1x4: the four B units mirror the diode-connected A unit
* B's drain follows A's gate, so both sides see the same drain voltage.
X1 G BD G G VDD centroid_1x4
VDD VDD 0 DC {vdd}
IA G 0 DC 1u
BFOLLOW FOLLOW 0 V = V(G)
VBD FOLLOW BD 0

.control
set num_threads=1
op
let ratio_error = (-i(vbd) / 1u / 4 - 1) * 100
echo gate_v = $&v(g)
echo ratio_error = $&ratio_error
.endc
.end
