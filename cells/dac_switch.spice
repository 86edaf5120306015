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
XPb2 gqb qbn vdd vdd sg13_lv_pmos w=1u l=0.3u $ slower than XPq2, XS2 takes DAC1 late at a falling bit
XNb2 gqb qbn vss vss sg13_lv_nmos w=0.3u l=0.5u $ as XNq2

* DAC1 pair
* These sizes set the charge that a run of ones leaves on iin (dac_run_charge).
* Because dump sits up to 15 mV away from vcm, out1 steps at each edge, and
* the switches' channel charge and gate kick land on iin unevenly. Check
* dac_charge at tt, slow and fast after any change, because a factor of 2 on
* either switch moves the run charge by up to 3 fC.
XS1 iin gq out1 vss sg13_lv_nmos w=0.6u l=0.42u $ weaker than XS2 to offset dump's low level at q = 0
XS2 dump gqb out1 vss sg13_lv_nmos w=0.98u l=0.26u $ same area as XS1, 0.25 um2 keeps the channel charge low

* DAC2 pair
XS3 dump gq out2 vss sg13_lv_nmos w=0.6u l=0.42u $ small, less kick on dump while DAC1 switches
XS4 vg2 gqb out2 vss sg13_lv_nmos w=0.6u l=0.42u $ matches XS3

.ends dac_switch
