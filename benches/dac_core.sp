* DAC core alone: DAC1 and DAC2 output current over the drain range of the modulator

.lib cornerMOSlv.lib mos_tt
.include ../cells/dac_core.spice

.param vdd=1.2

* supply for the ideal references
Vdd vdd 0 {vdd}
Iref vdd iref_dac 2u
Ik vdd ik 1u

* both drains on one swept source, each through its own ammeter
Vdrain drain 0 0.655
Vout1 drain out1 0
Vout2 drain out2 0

Xcore iref_dac ik out1 out2 0 dac_core

.control
save i(Vout1) i(Vout2)

* drain range 0.44 to 0.87 V
* out1 sits one switch drop below iin, which spans vcm +-150 mV. At 1.08 V vcm
* is 0.643 V at the fast corner, and a drop of up to 50 mV gives the low end.
* out1 never rises above iin, whose top is 0.718 + 0.15 V at the slow corner.
* In the dac testbench at 1.08 V out1 spans 0.487 to 0.742 V and out2 0.635 to
* 0.667 V over the three corners (schematic).
dc Vdrain 0.44 0.87 0.005
meas dc dac1_mid find i(Vout1) at=0.655
meas dc dac2_mid find i(Vout2) at=0.655
let dac1_flat = 100*(vecmax(i(Vout1)) - vecmin(i(Vout1)))/dac1_mid
let dac2_flat = 100*(vecmax(i(Vout2)) - vecmin(i(Vout2)))/dac2_mid
let dac1_ua = 1e6*dac1_mid
let dac2_ua = 1e6*dac2_mid
let flatness_pct = max(dac1_flat, dac2_flat)
print dac1_ua dac2_ua dac1_flat dac2_flat flatness_pct
.endc

.end
