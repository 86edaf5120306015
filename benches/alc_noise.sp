verapulse input-referred noise with the ALC at code 0 and at one code more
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
.param alc_code=31
.csparam vdd={vdd}
.csparam alc_code={alc_code}
.include held_integrators.inc
Iph vdd iin DC 0 AC 1

* As the noise testbench: DAC1 held on iin, the clock frozen, integrated from
* 10 Hz to 1 kHz at 1000 points a decade, at code 0 and then at alc_code. The
* ambient source carries the code's nominal current, 0.25 uA a step, and
* servo 1 what the ALC sinks beyond it. One run through nine codes found
* false operating points at codes 12 to 24 at slow, after codes 0 to 8 had
* balanced, so a run takes two codes and the noise against code a run a code.
.control
set filetype=ascii
let codes = vector(2)
let codes[1] = $&alc_code
let k = 0
let plot_index = 2
while k < 2
  let code = codes[k]
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alter valc4 dc = $&b4 * $&vdd
  alter valc3 dc = $&b3 * $&vdd
  alter valc2 dc = $&b2 * $&vdd
  alter valc1 dc = $&b1 * $&vdd
  alter valc0 dc = $&b0 * $&vdd
  alter vambient dc = 0.25 * $&code
  op
  let x1_mv = 1000 * (v(x1) - v(vcm))
  let x2_mv = 1000 * (v(x2) - v(vcm))
  let servo_ua = 5 * tanh(v(servo1) / 5)
  echo "code $&code: x1 $&x1_mv mV, x2 $&x2_mv mV from vcm, servo 1 $&servo_ua uA"
  if abs(x1_mv) < 100 & abs(x2_mv) < 100 & abs(servo_ua) < 0.5
    noise v(x1) iph dec 1000 10 1k 1
    * each noise run makes a spectrum plot and then its integrated plot
    setplot noise{$&plot_index}
    write noise_code{$&code}.raw
    let plot_index = plot_index + 2
  else
    echo "operating point not balanced at code $&code: no noise figure"
  end
  let k = k + 1
end
.endc

.end
