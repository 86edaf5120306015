* DAC steering switches and their gate drivers
.subckt dac_switch vdd vss q qb out1 out2 iin vg2 dump

* q buffer
* The output stage pulls down through a weak 0.3/0.5 NMOS, so a switch turns
* off later than its partner turns on and the latch's make before break holds.
XPq1 qn q vdd vdd sg13_lv_pmos w=1u l=0.13u $ small, light load on the latch
XNq1 qn q vss vss sg13_lv_nmos w=0.5u l=0.13u $ small, light load on the latch
XPq2 gq qn vdd vdd sg13_lv_pmos w=2u l=0.13u $ fast rise, the switch turns on first
XNq2 gq qn vss vss sg13_lv_nmos w=0.3u l=0.5u $ weak, slow fall for make before break

* qb buffer
XPb1 qbn qb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as XPq1
XNb1 qbn qb vss vss sg13_lv_nmos w=0.5u l=0.13u $ as XNq1
XPb2 gqb qbn vdd vdd sg13_lv_pmos w=2u l=0.13u $ as XPq2
XNb2 gqb qbn vss vss sg13_lv_nmos w=0.3u l=0.5u $ as XNq2

* DAC1 pair
* The pair and its drivers are equal. The dump buffer holds dump at the
* level iin takes at q = 1, so out1 does not step at the edges.
* At the slow corner both switches pass 2 uA in weak inversion, and out1 sits
* a gate-source voltage below vdd. Their threshold mismatch then steps out1
* between the states (12 mV rms at 0.6/0.42 um, 2.8 mV at 2/2 um), and every
* run of ones carried that step's charge from iin (up to 0.7 fC in three draws).
XS1 iin gq out1 vss sg13_lv_nmos w=2u l=2u $ 4 um2 for matching
XS2 dump gqb out1 vss sg13_lv_nmos w=2u l=2u $ matches XS1

* DAC2 pair
XS3 dump gq out2 vss sg13_lv_nmos w=0.6u l=0.42u $ small, less kick on dump while DAC1 switches
XS4 vg2 gqb out2 vss sg13_lv_nmos w=0.6u l=0.42u $ matches XS3

.ends dac_switch
