Transfer from the photocurrent to x1 and x2 in place, for the model
.include ../held_integrators.inc
Iph vdd iin DC 0 AC 1

.control
op
let x1_mv = 1000 * (v(x1) - v(vcm))
let x2_mv = 1000 * (v(x2) - v(vcm))
let dac_ua = 2 + 5 * tanh(v(servo1) / 5)
print x1_mv x2_mv dac_ua

* The transfer stands only on a balanced operating point with the DAC at its current.
if abs(x1_mv) < 100 & abs(x2_mv) < 100 & abs(dac_ua - 2) < 0.1
  ac dec 10 10 100k
  let x1_re = real(v(x1))
  let x1_im = imag(v(x1))
  let x2_re = real(v(x2))
  let x2_im = imag(v(x2))
  let iin_re = real(v(iin))
  let iin_im = imag(v(iin))
  let vg2_re = real(v(vg2))
  let vg2_im = imag(v(vg2))
  let vcm_re = real(v(vcm))
  let vcm_im = imag(v(vcm))
  set wr_singlescale
  set wr_vecnames
  wrdata integrators.txt x1_re x1_im x2_re x2_im iin_re iin_im vg2_re vg2_im vcm_re vcm_im
else
  echo "operating point not balanced: no transfer"
end
.endc

.end
