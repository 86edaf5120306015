* DAC core: wide-swing cascode mirror with precise gain
.subckt dac_core iref_dac ik out1 out2 vss

* M1 input, L = 120 um for flicker noise
XM1a n1 iref_dac vss vss sg13_lv_nmos w=12u l=120u
XM1b n1 iref_dac vss vss sg13_lv_nmos w=12u l=120u

* M3 cascode, weak inversion
* Long devices have a threshold near 0.1 V, so M3 sees only 40 to 120 mV.
* Weak inversion keeps its gate voltage within a few mV of M4's there.
XM3a iref_dac ik n1 vss sg13_lv_nmos w=20u l=4u
XM3b iref_dac ik n1 vss sg13_lv_nmos w=20u l=4u

* DAC1, 2 uA
XM2a n2 iref_dac vss vss sg13_lv_nmos w=12u l=120u
XM2b n2 iref_dac vss vss sg13_lv_nmos w=12u l=120u
XM4a out1 ik n2 vss sg13_lv_nmos w=20u l=4u
XM4b out1 ik n2 vss sg13_lv_nmos w=20u l=4u

* DAC2, 1 uA
XM2c n3 iref_dac vss vss sg13_lv_nmos w=12u l=120u
XM4c out2 ik n3 vss sg13_lv_nmos w=20u l=4u

* M5 Vk generator, sets M2 about 50 mV into saturation
XM5 ik ik vss vss sg13_lv_nmos w=0.5u l=4.5u

* array end dummies
XDM1 vss vss vss vss sg13_lv_nmos w=12u l=120u
XDM2 vss vss vss vss sg13_lv_nmos w=12u l=120u
XDC1 vss vss vss vss sg13_lv_nmos w=20u l=4u
XDC2 vss vss vss vss sg13_lv_nmos w=20u l=4u

.ends dac_core
