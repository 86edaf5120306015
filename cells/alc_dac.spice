* ALC DAC: a static 5-bit current sink on iin for ambient-light cancellation
* alc[4:0] sinks code x 0.25 uA from iin, 0 to 7.75 uA. The units mirror the
* bias cell's ALC reference (1.75 uA into seven like units, on iref_alc) and
* their cascodes take the DAC's Vk (ik), so each unit copies the reference's
* drain voltage. The code may change only while rst_n is low. In power-down the
* bias pulls pgate and ik off, and every unit with them.
.subckt alc_dac vdd vss iref_alc ik iin alc4 alc3 alc2 alc1 alc0

* units: 3/120 um at 0.25 uA, the DAC unit's current density at a quarter of
* its width, so the DAC's Vk suits the 5/4 um cascodes too. L = 120 um keeps
* their flicker noise in the ALC's budget at code 31; longer units leaked more
* of the reference through their gates at ff, 85 C than the full-scale row allows.

* bit 4: 16 units
XM4a n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4b n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4c n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4d n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4e n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4f n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4g n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4h n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4i n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4j n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4k n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4l n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4m n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4n n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4o n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XM4p n4 g4 vss vss sg13_lv_nmos w=3u l=120u
XK4a iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4b iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4c iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4d iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4e iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4f iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4g iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4h iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4i iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4j iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4k iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4l iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4m iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4n iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4o iin k4 n4 vss sg13_lv_nmos w=5u l=4u
XK4p iin k4 n4 vss sg13_lv_nmos w=5u l=4u

* bit 3: 8 units
XM3a n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3b n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3c n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3d n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3e n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3f n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3g n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XM3h n3 g3 vss vss sg13_lv_nmos w=3u l=120u
XK3a iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3b iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3c iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3d iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3e iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3f iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3g iin k3 n3 vss sg13_lv_nmos w=5u l=4u
XK3h iin k3 n3 vss sg13_lv_nmos w=5u l=4u

* bit 2: 4 units
XM2a n2 g2 vss vss sg13_lv_nmos w=3u l=120u
XM2b n2 g2 vss vss sg13_lv_nmos w=3u l=120u
XM2c n2 g2 vss vss sg13_lv_nmos w=3u l=120u
XM2d n2 g2 vss vss sg13_lv_nmos w=3u l=120u
XK2a iin k2 n2 vss sg13_lv_nmos w=5u l=4u
XK2b iin k2 n2 vss sg13_lv_nmos w=5u l=4u
XK2c iin k2 n2 vss sg13_lv_nmos w=5u l=4u
XK2d iin k2 n2 vss sg13_lv_nmos w=5u l=4u

* bit 1: 2 units
XM1a n1 g1 vss vss sg13_lv_nmos w=3u l=120u
XM1b n1 g1 vss vss sg13_lv_nmos w=3u l=120u
XK1a iin k1 n1 vss sg13_lv_nmos w=5u l=4u
XK1b iin k1 n1 vss sg13_lv_nmos w=5u l=4u

* bit 0: 1 unit
XM0a n0 g0 vss vss sg13_lv_nmos w=3u l=120u
XK0a iin k0 n0 vss sg13_lv_nmos w=5u l=4u

* array end dummies
XDM1 vss vss vss vss sg13_lv_nmos w=3u l=120u
XDM2 vss vss vss vss sg13_lv_nmos w=3u l=120u
XDK1 vss vss vss vss sg13_lv_nmos w=5u l=4u
XDK2 vss vss vss vss sg13_lv_nmos w=5u l=4u

* bit switches, one set a bit
* A bit is on when its units' gates take iref_alc and their cascodes take ik.
* Off, both gates go to vss and the PMOS lifts the bit's cascode source to vdd,
* so the cascode's iin side sits 0.5 V above its gate. With the cascode gate at
* vss alone, its source fell to vss and each 5/4 um cascode leaked 28 nA into
* iin at ff, 85 C; an off unit gate alone leaks 0.9 nA a unit.
* The switches are minimum length: at ff, 85 C a short NMOS leaks less than a
* long one (1/0.13 um 1.2 nA against 1/1 um 8.9 nA), and an off pass switch
* takes its leakage from the reference.
XSg4 iref_alc alc4 g4 vss sg13_lv_nmos w=0.3u l=0.13u
XLg4 g4 alcb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSk4 ik alc4 k4 vss sg13_lv_nmos w=0.3u l=0.13u
XLk4 k4 alcb4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPu4 n4 alc4 vdd vdd sg13_lv_pmos w=0.3u l=2u
XIn4 alcb4 alc4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp4 alcb4 alc4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

XSg3 iref_alc alc3 g3 vss sg13_lv_nmos w=0.3u l=0.13u
XLg3 g3 alcb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSk3 ik alc3 k3 vss sg13_lv_nmos w=0.3u l=0.13u
XLk3 k3 alcb3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPu3 n3 alc3 vdd vdd sg13_lv_pmos w=0.3u l=2u
XIn3 alcb3 alc3 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp3 alcb3 alc3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

XSg2 iref_alc alc2 g2 vss sg13_lv_nmos w=0.3u l=0.13u
XLg2 g2 alcb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSk2 ik alc2 k2 vss sg13_lv_nmos w=0.3u l=0.13u
XLk2 k2 alcb2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPu2 n2 alc2 vdd vdd sg13_lv_pmos w=0.3u l=2u
XIn2 alcb2 alc2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp2 alcb2 alc2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

XSg1 iref_alc alc1 g1 vss sg13_lv_nmos w=0.3u l=0.13u
XLg1 g1 alcb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSk1 ik alc1 k1 vss sg13_lv_nmos w=0.3u l=0.13u
XLk1 k1 alcb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPu1 n1 alc1 vdd vdd sg13_lv_pmos w=0.3u l=2u
XIn1 alcb1 alc1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp1 alcb1 alc1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

XSg0 iref_alc alc0 g0 vss sg13_lv_nmos w=0.3u l=0.13u
XLg0 g0 alcb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XSk0 ik alc0 k0 vss sg13_lv_nmos w=0.3u l=0.13u
XLk0 k0 alcb0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XPu0 n0 alc0 vdd vdd sg13_lv_pmos w=0.3u l=2u
XIn0 alcb0 alc0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XIp0 alcb0 alc0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u

.ends alc_dac
