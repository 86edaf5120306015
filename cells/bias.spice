* Bias: reference mirror, vcm and nbias
.subckt bias vdd vss iref vcm iref_dac ik icentre nbias pd pdb iref_alc

* reference mirror 1:2, L = 135 um for flicker noise
XP0 iref pgate vdd vdd sg13_lv_pmos w=16u l=135u
XP1 iref_dac pgate vdd vdd sg13_lv_pmos w=16u l=135u
XP2 iref_dac pgate vdd vdd sg13_lv_pmos w=16u l=135u

* gate helper
* The three long PMOS leak 12 nA each through the gate at tt and 35 nA at
* ff 85 C. As a plain diode, P0 would pass that out of iref and the DAC would
* run 4 to 10 % low, so a follower drives pgate and the leakage goes to vss.
XNh vdd iref pgate vss sg13_lv_nmos w=4u l=1u
XNhs1 pgate hbias vss vss sg13_lv_nmos w=4u l=4u $ three units put the pgate pole near 80 kHz
XNhs2 pgate hbias vss vss sg13_lv_nmos w=4u l=4u
* The third came with the ALC's copy XPa, which adds 56 % to pgate's gate area:
* with two units the loop's phase margin fell from 70.9 to 63.6 degrees at fast.
XNhs3 pgate hbias vss vss sg13_lv_nmos w=4u l=4u

* helper loop compensation, 16.8 pF with a zero near 60 kHz
* The resistor is rsil, not MOS. A MOS resistor here turned the supply ramp
* into a limit cycle. Without the zero the loop had only 40 to 48 degrees of
* phase margin (see the design failures).
XRz1 iref rz1 vss rsil w=0.5u l=1447u
XRz2 rz1 rz2 vss rsil w=0.5u l=1447u
XRz3 rz2 rz3 vss rsil w=0.5u l=1447u
XRz4 rz3 rz4 vss rsil w=0.5u l=1447u
XRz5 rz4 rz5 vss rsil w=0.5u l=1447u
XRz6 rz5 rz6 vss rsil w=0.5u l=1447u
XRz7 rz6 rz7 vss rsil w=0.5u l=1447u
XRz8 rz7 zero vss rsil w=0.5u l=1447u
XC1 zero vss cap_cmim w=75u l=75u
XC2 zero vss cap_cmim w=75u l=75u
* 1 pF straight on iref, the pole of the network
* Behind the 156 kohm alone, iref moved fast while the 16.8 pF stayed behind:
* at power-up (ff, 85 C, passives wcs) iref swung from 0.1 to 1 V every 10 us
* for 40 us, and the bias took 87.9 us to settle. With 1 pF the swings die
* within 36 us and it settles in 71.8 us; 0.5 pF gave 74.2 us, 4 pF 75.2 us.
XCp iref vss cap_cmim w=26u l=26u

* start-up, released once nbias is up
* The pull-up's gate is on pd rather than vss, so the branch's 0.2 uA (ff, 85 C)
* stops in power-down.
XPsu start pd vdd vdd sg13_lv_pmos w=0.5u l=80u
XNsu start nbias vss vss sg13_lv_nmos w=4u l=4u
XNst pgate start vss vss sg13_lv_nmos w=1u l=1u

* pgate pull-down when iref falls far
* In power-down iref sits near vss with pgate at vdd, so XPsl is fully on and
* the switch below it must open, or about 3 uA flow from the pull-up to vss.
XPsl pulldown iref pgate vdd sg13_lv_pmos w=1u l=4u
XSsl pulldown pdb vss vss sg13_lv_nmos w=1u l=2u

* iref clamp, junctions only
* Drain and source are both on iref so there is no channel to leak (an
* off 1/1 NMOS here takes 9 nA at ff 85 C). The junction holds iref above
* about -0.7 V while the supply ramps.
XNcl iref vss iref vss sg13_lv_nmos w=1u l=1u

* short copies, 1 uA each
XPk ik pgate vdd vdd sg13_lv_pmos w=3.2u l=30u
XPn nbias pgate vdd vdd sg13_lv_pmos w=3.2u l=30u
XPh hbias pgate vdd vdd sg13_lv_pmos w=3.2u l=30u

* nbias unit
XNb nbias nbias vss vss sg13_lv_nmos w=4u l=4u

* ALC reference: a 1.75 uA copy into the diode half of the ALC's mirror
* The ALC carries XP0's fractional noise times its 7.75 uA at code 31, and the
* copy's and the diode's own noise fall as their current rises, so the copy runs
* at the most that the ALC's 2 uA supply budget leaves room for. 28.5 um carries
* 1.75 uA at tt, ss and ff (28 um carried 1.72 uA: per um a wider device carries
* a little less).
XPa iref_alc pgate vdd vdd sg13_lv_pmos w=28.5u l=135u
* seven units and cascodes as in alc_dac, 0.25 uA each, cascode gates on ik
XMr1 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XMr2 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XMr3 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XMr4 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XMr5 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XMr6 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XMr7 nr iref_alc vss vss sg13_lv_nmos w=3u l=120u
XKr1 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u
XKr2 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u
XKr3 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u
XKr4 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u
XKr5 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u
XKr6 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u
XKr7 iref_alc ik nr vss sg13_lv_nmos w=5u l=4u

* helper sink bias, a unit of its own
* The OTAs, the comparator and the dump buffer kick nbias at every change of
* q. With the helper sinks on nbias those kicks moved pgate, and so the DAC
* current, for about 1 us after each rising edge: -0.2 fC a run of ones with
* OTA1 in place at the slow corner.
XNhb hbias hbias vss vss sg13_lv_nmos w=4u l=4u

* low-headroom PMOS reference, about 0.5 uA
* Use only identical 60/6 units here. In this model a 54 um wide device of
* the same length carries 17 % more than a 60 um one.
XNw1 pwide nbias nw vss sg13_lv_nmos w=4u l=4u
XNw2 nw nbias vss vss sg13_lv_nmos w=4u l=4u
XPw pwide pwide vdd vdd sg13_lv_pmos w=60u l=6u
XPc icentre pwide vdd vdd sg13_lv_pmos w=60u l=6u
XPg fgate pwide vdd vdd sg13_lv_pmos w=60u l=6u

* vcm, PMOS diode near its zero-TC point
XNfr fgate fgate vcm vss sg13_lv_nmos w=60u l=10u
XPz vss vss vcm vcm sg13_lv_pmos w=2u l=19u

* power-down
XIn pdb pd vss vss sg13_lv_nmos w=0.5u l=1u
XIp pdb pd vdd vdd sg13_lv_pmos w=1u l=1u

* power-down switches
* Off in operation, the NMOS leak up to 2.4 nA at ff, 85 C (0.24 % of a 1 uA
* branch) and the PMOS under 0.1 nA. pgate's leakage is taken up by the helper
* loop, and none sits on iref_dac, since the DAC turns off with pgate.
XSg pgate pdb vdd vdd sg13_lv_pmos w=0.5u l=2u
XSw pwide pdb vdd vdd sg13_lv_pmos w=0.5u l=4u
XSn nbias pd vss vss sg13_lv_nmos w=0.5u l=4u
XSk ik pd vss vss sg13_lv_nmos w=0.5u l=4u
XSh hbias pd vss vss sg13_lv_nmos w=0.5u l=4u
XSs start pd vss vss sg13_lv_nmos w=0.5u l=4u

.ends bias
