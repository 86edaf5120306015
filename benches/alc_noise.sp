verapulse input-referred noise with the ALC at code 0 and at code 31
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
.csparam vdd={vdd}
.include held_integrators.inc
Iph vdd iin DC 0 AC 1

* As the noise testbench: DAC1 held on iin, the clock frozen, integrated from
* 10 Hz to 1 kHz at 1000 points a decade. At code 31 the ambient source
* carries the ALC's nominal 7.75 uA, and servo 1 what the ALC sinks beyond it.
.control
set filetype=ascii
let codes = vector(2)
let codes[1] = 31
let k = 0
while k < 2
  let code = codes[k]
  let on = floor(code / 31)
  alter valc dc = $&on * $&vdd
  alter vambient dc = 0.25 * $&code
  op
  let x1_mv = 1000 * (v(x1) - v(vcm))
  let x2_mv = 1000 * (v(x2) - v(vcm))
  let servo_ua = 5 * tanh(v(servo1) / 5)
  echo "code $&code: x1 $&x1_mv mV, x2 $&x2_mv mV from vcm, servo 1 $&servo_ua uA"
  if abs(x1_mv) < 100 & abs(x2_mv) < 100 & abs(servo_ua) < 0.5
    noise v(x1) iph dec 1000 10 1k 1
    * the integrated plot of this noise run (noise2, then noise4)
    if k = 0
      setplot noise2
      write noise_code0.raw
    else
      setplot noise4
      write noise_code31.raw
    end
  else
    echo "operating point not balanced at code $&code: no noise figure"
  end
  let k = k + 1
end
.endc

.end
