Off leakage into iin of the cells that touch it
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/int_reset.spice
.include ../cells/input_clamp.spice
.include ../cells/alc_dac.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.param vdd=1.2

* supply and reference
Vsup vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1G

* vcm from the bias cell, DAC drains on the supply
Xbias vdd 0 iref vcm iref_dac ik icentre nbias pd pdb iref_alc bias
Xdac iref_dac ik vdd vdd 0 dac_core
* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

* iin held at vcm, both outputs swept about it
Ehold iin_src 0 vcm 0 1
Vin iin_src iin 0
Ehold2 vg2 0 vcm 0 1
Vswing swing 0 0
Bx1 x1 0 V = v(vcm) + v(swing)
Bx2 x2 0 V = v(vcm) + 1.5*v(swing)

* reset off, overload clamp across C1, power-down clamp off
Xreset vdd 0 vdd iin x1 vg2 x2 int_reset
Xclamp vdd iin x1 pdb input_clamp

* ALC DAC at code 0, from 1 kohm sources
Valc alc_src 0 0
Ralc4 alc_src alc4 1k
Ralc3 alc_src alc3 1k
Ralc2 alc_src alc2 1k
Ralc1 alc_src alc1 1k
Ralc0 alc_src alc0 1k
Xalc vdd 0 iref_alc ik iin alc4 alc3 alc2 alc1 alc0 alc_dac

.control
dc Vswing -0.2 0.2 0.01
let into_iin_pa = -1e12 * i(vin)
meas dc lowest min into_iin_pa
meas dc highest max into_iin_pa
let leak_pa = max(abs(lowest), abs(highest))
let vcm_v = v(vcm)[0]
print vcm_v leak_pa
.endc

.end
