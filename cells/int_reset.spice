* integrator reset switches
.subckt int_reset vdd vss rst_n iin x1 vg2 x2

* reset driver, rst for the NMOS gates and rstb for the PMOS gates
XMp rst rst_n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMn rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u $ 15 fF of switch gates
XMnb rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u

* transmission gates across C1 and C2
* Both ends sit near vcm, so at 1.08 V the NMOS has only 0.36 V of gate drive
* and the PMOS carries the switch. Off, both gates are 0.6 V or more beyond
* their source, so minimum length leaks only junction current (54 pA into iin
* at ff, 85 C, 1.32 V).
XNs1 iin rst x1 vss sg13_lv_nmos w=2u l=0.13u $ with XPs1 1.1 kohm at ss, -20 C, 1.08 V
XPs1 iin rstb x1 vdd sg13_lv_pmos w=10u l=0.13u $ PMOS to NMOS 5:1, the PMOS has the drive at low vdd
XNs2 vg2 rst x2 vss sg13_lv_nmos w=1u l=0.13u $ carries 0.5 uA at most, 2.7 kohm
XPs2 vg2 rstb x2 vdd sg13_lv_pmos w=4u l=0.13u

.ends int_reset
