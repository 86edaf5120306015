ALC DAC current at every code, iin held at a copy of vcm
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/alc_dac.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2
.csparam vdd={vdd}

* supply and reference
Vsup vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1G

* bias and DAC core, which make iref_alc and Vk; DAC drains on the supply
Xbias vdd 0 iref vcm iref_dac ik icentre nbias pd pdb iref_alc bias
Xdac iref_dac ik vdd vdd 0 dac_core
* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

* iin held at a copy of vcm, as the first integrator holds it
Ehold iin_src 0 vcm 0 1
Vin iin_src iin 0

* the code, from 1 kohm sources as a logic output drives it
Valc4 alc4_src 0 0
Valc3 alc3_src 0 0
Valc2 alc2_src 0 0
Valc1 alc1_src 0 0
Valc0 alc0_src 0 0
Ralc4 alc4_src alc4 1k
Ralc3 alc3_src alc3 1k
Ralc2 alc2_src alc2 1k
Ralc1 alc1_src alc1 1k
Ralc0 alc0_src alc0 1k
Xalc vdd 0 iref_alc ik iin alc4 alc3 alc2 alc1 alc0 alc_dac

.control
let code = vector(32)
let sink_ua = vector(32)
let k = 0
while k < 32
  let b4 = floor(k / 16)
  let b3 = floor(k / 8) - 2 * floor(k / 16)
  let b2 = floor(k / 4) - 2 * floor(k / 8)
  let b1 = floor(k / 2) - 2 * floor(k / 4)
  let b0 = k - 2 * floor(k / 2)
  alter valc4 dc = $&b4 * $&vdd
  alter valc3 dc = $&b3 * $&vdd
  alter valc2 dc = $&b2 * $&vdd
  alter valc1 dc = $&b1 * $&vdd
  alter valc0 dc = $&b0 * $&vdd
  op
  * the current that the ALC sinks from iin
  let sink_ua[k] = 1e6 * i(vin)
  if k = 0
    * the copy that feeds the ALC's reference, from the supply
    let supply_ua = 1e6 * @n.xbias.xpa.nsg13_lv_pmos[ids]
    let vcm_v = v(vcm)
    print supply_ua vcm_v
  end
  let k = k + 1
end
* one line a code: the code, then the current
setplot const
setscale code
set wr_vecnames
wrdata alc.txt sink_ua
.endc

.end
