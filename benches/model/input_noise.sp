Input-referred circuit noise spectrum, for the model
.include ../held_integrators.inc
Iph vdd iin DC 0 AC 1

.control
op
let x1_mv = 1000 * (v(x1) - v(vcm))
let x2_mv = 1000 * (v(x2) - v(vcm))
let dac_ua = 2 + 5 * tanh(v(servo1) / 5)
print x1_mv x2_mv dac_ua

if abs(x1_mv) < 100 & abs(x2_mv) < 100 & abs(dac_ua - 2) < 0.1
  noise v(x1) iph dec 20 10 1k
  setplot noise1
  let density = inoise_spectrum
  set wr_singlescale
  set wr_vecnames
  wrdata input_noise.txt density
else
  echo "operating point not balanced: no noise spectrum"
end
.endc

.end
