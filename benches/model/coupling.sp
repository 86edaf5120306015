R12 of the loop filter, for the model
* x1 20 mV above vg2; the caps are open at DC, so the current into vg2 is all R12's
Vx1 x1 0 0.69
Vvg2 vg2 0 0.67
Viin iin 0 0.69
Vx2 x2 0 0.67
Xfilter iin x1 vg2 x2 0 loop_filter

.control
op
let r12_ohm = 0.02 / i(vvg2)
print r12_ohm
.endc

.end
