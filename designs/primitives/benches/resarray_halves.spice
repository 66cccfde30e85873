* resarray_8: segments 1 to 4 against segments 5 to 8, split at tap T4
X1 PLUS T1 T2 T3 T4 T5 T6 T7 MINUS VSS resarray_8
VPLUS PLUS 0 DC {vdd}
VMINUS MINUS 0 0
VSS VSS 0 0

.control
set num_threads=1
op
let halves_error = ((v(plus) - v(t4)) / (v(t4) - v(minus)) - 1) * 100
let total = v(plus) / -i(vplus)
echo resistance = $&total
echo halves_error = $&halves_error
.endc
.end
