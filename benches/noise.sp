verapulse input-referred noise testbench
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
Iph vdd iin DC 0 AC 1

.control
op
let x1_mv = 1000 * (v(x1) - v(vcm))
let x2_mv = 1000 * (v(x2) - v(vcm))
let dac_ua = 2 + 5 * tanh(v(servo1) / 5)
let vcm_v = v(vcm)
print x1_mv x2_mv dac_ua vcm_v

* The estimate stands only on a balanced operating point with the DAC at its current.
if abs(x1_mv) < 100 & abs(x2_mv) < 100 & abs(dac_ua - 2) < 0.1
  * ngspice integrates between grid points, and on the integrator's steep
  * transfer a coarse grid reads high: 43.46 pA at 20 points a decade against
  * 40.98 pA at 1000 and 40.96 pA at 5000 (fast).
  noise v(x1) iph dec 1000 10 1k 1
  setplot noise2
  let in_pa = 1e12 * inoise_total
  print in_pa

  * every generator's share, for the post script
  set filetype=ascii
  write noise_total.raw
else
  echo "operating point not balanced: no noise figure"
end
.endc

.end
