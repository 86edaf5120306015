* Integrator OTA
.subckt ota vdd vss inp inn out nbias

* input pair and tail
xm1 side_a inn tail vss sg13_lv_nmos w=10u l=8u ng=1 $ long L for gain, low W/L for drain headroom
xm2 side_b inp tail vss sg13_lv_nmos w=10u l=8u ng=1 $ matches xm1
xtail1 tail nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit
xtail2 tail nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit

* PMOS diodes and their copies
xpa side_a side_a vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ wide, keeps side_a high
xpb side_b side_b vdd vdd sg13_lv_pmos w=10u l=1u ng=1 $ matches xpa
xqa stage1 side_a vdd vdd sg13_lv_pmos w=9u l=1u ng=1 $ 0.9 copy, holds total under 12 uA
xqb mirror side_b vdd vdd sg13_lv_pmos w=9u l=1u ng=1 $ matches xqa

* NMOS mirror and cascode
* The cascode gate sits on inp, which is always at vcm, so it needs no bias branch.
* It carries the first-stage gain, because the NMOS drain conductance of this kit
* alone would leave the OTA short of 60 dB into R12.
xna mirror mirror vss vss sg13_lv_nmos w=1u l=4u ng=1 $ low W/L, diode Vds near the cascode node
xnb cascode mirror vss vss sg13_lv_nmos w=1u l=4u ng=1 $ matches xna
xnc stage1 inp cascode vss sg13_lv_nmos w=3u l=1u ng=1 $ narrow, keeps stage1 headroom

* output stage
xout1 out stage1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 $ short L, small stage1 load
xout2 out stage1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 $ short L, small stage1 load
xout3 out stage1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 $ short L, small stage1 load
xsink1 out nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit
xsink2 out nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit
xsink3 out nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit
xsink4 out nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit
xsink5 out nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit
xsink6 out nbias vss vss sg13_lv_nmos w=4u l=4u ng=1 $ bias unit

* Miller compensation
* The nulling resistor is set for the 9 pF load of the first integrator. A larger
* value lowers the gain margin of the second integrator, whose load is light.
xrz stage1 zero vss rsil w=0.5u l=1830u $ about 25 kohm
xcc zero out cap_cmim w=34u l=34u $ about 1.7 pF

.ends ota
