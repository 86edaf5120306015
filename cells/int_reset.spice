* integrator reset switches
.subckt int_reset vdd vss rst_n iin x1 vg2 x2

* reset driver
XMp rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* switches across C1 and C2
* Long channel keeps the off leakage low at ff, 85 C, where the LV threshold is
* lowest; in operation the gate sits at 0 V with both terminals near vcm.
XMs1 iin rst x1 vss sg13_lv_nmos w=1u l=1u
XMs2 vg2 rst x2 vss sg13_lv_nmos w=1u l=1u

.ends int_reset
