* Dump buffer: holds dump at iin's level, less OTA1's slope error
.subckt dump_buffer vdd vss nbias iin dump sense

* input pair, 1 uA tail
* sense, dump's Kelvin tap at the switches, drives the diode side.
* The sense side has nine units and the iin side eight, so dump settles
* n Ut ln(9/8) below iin (3.8, 4.4 and 5.1 mV at slow, tt and fast). That is
* OTA1's slope error: iin falls by I_DAC Cc / (C1 gm1), 3.7 to 4.6 mV, when
* DAC1 steps onto it, so dump meets the level iin takes at q = 1 and out1
* does not step at the rising edge. Recheck dac_run_charge_held after any
* change to the OTA or C1.
XNa1 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa2 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa3 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa4 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa5 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa6 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa7 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa8 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNa9 side sense tail vss sg13_lv_nmos w=2.5u l=8u
XNb1 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb2 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb3 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb4 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb5 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb6 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb7 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNb8 stage1 iin tail vss sg13_lv_nmos w=2.5u l=8u
XNt tail nbias vss vss sg13_lv_nmos w=4u l=4u $ bias unit

* PMOS mirror
XPa side side vdd vdd sg13_lv_pmos w=6u l=3u $ short L keeps the mirror pole above 5 MHz
XPb stage1 side vdd vdd sg13_lv_pmos w=6u l=3u $ matches XPa

* output stage, six units of the mirror's size
* At q = 0 the stage carries DAC1's 2 uA and the 1 uA sink, 0.5 uA a unit as
* in the mirror, so stage1 sits at side's level and the systematic offset is
* nulled in the state that sets DAC1's run charge. At q = 1 the offset moves
* by about 0.5 mV, which does not reach iin.
XPo1 dump stage1 vdd vdd sg13_lv_pmos w=6u l=3u
XPo2 dump stage1 vdd vdd sg13_lv_pmos w=6u l=3u
XPo3 dump stage1 vdd vdd sg13_lv_pmos w=6u l=3u
XPo4 dump stage1 vdd vdd sg13_lv_pmos w=6u l=3u
XPo5 dump stage1 vdd vdd sg13_lv_pmos w=6u l=3u
XPo6 dump stage1 vdd vdd sg13_lv_pmos w=6u l=3u
XNs dump nbias vss vss sg13_lv_nmos w=4u l=4u $ keeps 2 uA in the stage at q = 1

* Miller compensation, for the 2 pF on dump
XRz stage1 zero vss rsil w=0.5u l=2500u $ about 35 kohm
XCc zero dump cap_cmim w=42u l=42u $ about 2.6 pF

.ends dump_buffer
