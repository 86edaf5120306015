* DAC steering switches and their gate drivers
.subckt dac_switch vdd vss q qb out1 out2 iin vg2 dump

* q buffer
* The output stage pulls down through a weak 0.3/0.5 NMOS, so a switch turns
* off later than its partner turns on and the latch's make before break holds.
XPq1 qn q vdd vdd sg13_lv_pmos w=1u l=0.13u
XNq1 qn q vss vss sg13_lv_nmos w=0.5u l=0.13u
XPq2 gq qn vdd vdd sg13_lv_pmos w=2u l=0.13u
XNq2 gq qn vss vss sg13_lv_nmos w=0.3u l=0.5u

* qb buffer
XPb1 qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XNb1 qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XPb2 gqb qbn vdd vdd sg13_lv_pmos w=2u l=0.13u
XNb2 gqb qbn vss vss sg13_lv_nmos w=0.3u l=0.5u

* DAC1 pair
XS1 iin gq out1 vss sg13_lv_nmos w=2u l=0.5u
XS2 dump gqb out1 vss sg13_lv_nmos w=2u l=0.5u

* DAC2 pair
XS3 dump gq out2 vss sg13_lv_nmos w=2u l=0.5u
XS4 vg2 gqb out2 vss sg13_lv_nmos w=2u l=0.5u

.ends dac_switch
