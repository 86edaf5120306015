verapulse integrator loop-gain testbench
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dump_buffer.spice
.include ../cells/ota.spice
.include ../cells/strongarm.spice
.include ../cells/int_reset.spice
.include ../cells/input_clamp.spice
.include ../cells/loop_filter.spice
.include ../cells/alc_dac.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.include held_integrators.inc
Iph vdd iin DC 0

.control
op
let x1_mv = 1000 * (v(x1) - v(vcm))
let x2_mv = 1000 * (v(x2) - v(vcm))
let dac_ua = 2 + 5 * tanh(v(servo1) / 5)
print x1_mv x2_mv dac_ua

if abs(x1_mv) < 100 & abs(x2_mv) < 100 & abs(dac_ua - 2) < 0.1
  * first integrator
  alter @vinj1[acmag] = 1
  ac dec 40 10 100meg
  let loop1 = -v(iin) / v(inn1)
  let gain1 = db(loop1)
  let phase1 = 180 / pi * cph(loop1)
  meas ac ugf1_hz when gain1 = 0 fall = last
  meas ac cross1_deg find phase1 at = ugf1_hz
  let pm1_deg = 180 + cross1_deg
  print pm1_deg

  * second integrator
  alter @vinj1[acmag] = 0
  alter @vinj2[acmag] = 1
  ac dec 40 10 100meg
  let loop2 = -v(vg2) / v(inn2)
  let gain2 = db(loop2)
  let phase2 = 180 / pi * cph(loop2)
  meas ac ugf2_hz when gain2 = 0 fall = last
  meas ac cross2_deg find phase2 at = ugf2_hz
  let pm2_deg = 180 + cross2_deg
  print pm2_deg
else
  echo "operating point not balanced: no loop gain"
end
.endc

.end
