* input clamps: overload across C1, power-down to vdd
.subckt input_clamp vdd iin x1 pdb

* diode-connected PMOS, iin to x1
* The well is tied to vdd, not to iin, because the reverse body bias steepens the
* weak-inversion slope. The device leaks under 1 nA with iin - x1 at 0.2 V at
* ff, 85 C (at 1.08 V too), where an NMOS of that leakage would need more than
* 1.1 V to pass 1 uA. The price is about 0.95 V at 1 uA, so in a 3 uA overload x1
* still rails and iin sits 0.2 to 0.3 V above vcm.
XMc x1 x1 iin vdd sg13_lv_pmos w=1u l=12u ng=1 $ W/L sets leakage against clamp voltage

* power-down clamp, iin to vdd
* With OTA1 off the photocurrent would lift iin until the photodiode conducts,
* so this shorts the photodiode and its current circulates. It holds iin 14 mV
* above vdd at 2 uA (about 7 kohm at every corner) and leaks 0.32 nA into iin
* at ff, 85 C, 1.32 V.
XMpd iin pdb vdd vdd sg13_lv_pmos w=8u l=4u

.ends input_clamp
