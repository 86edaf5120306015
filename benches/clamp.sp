verapulse input clamp leakage testbench
.include ../cells/input_clamp.spice
.lib cornerMOSlv.lib mos_tt

.param vdd=1.2

Vdd vdd 0 {vdd}

* iin over the span of vcm_range, x1 within 0.2 V of it
Viin iin_src 0 0.68
Vsense iin_src iin 0
Vswing x1 iin_src 0
Xclamp vdd iin x1 input_clamp

.control
dc vswing -0.2 0.2 0.01 viin 0.62 0.75 0.01
let leak_pa = 1e12 * vecmax(abs(i(vsense)))
print leak_pa
.endc

.end
