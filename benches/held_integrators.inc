* both integrators around a DAC held toward iin, with DC servos
* Shared by the small-signal testbenches. Vinj1 and Vinj2 break each OTA's loop
* at its inverting input for loop-gain runs and carry 0 V otherwise.

* supply and reference
* The reference sink is bounded below 0 V, as a real one is. An ideal 1 uA
* drives iref far negative in the solver's first steps, and the operating
* point then failed at ff, -20 C, 1.32 V; at 0.75 V it is 1 uA within 1e-12.
Vsup vdd 0 {vdd}
Bref iref 0 I = 1u*tanh(max(v(iref), 0)/50m)
Rref iref 0 1G

* bias and DAC, held toward iin (q = 1)
Xbias vdd 0 iref vcm iref_dac ik vg2 nbias pd pdb iref_alc bias
Xdac iref_dac ik out1 out2 0 dac_core
Vpower power_src 0 0
Rpower power_src pd 1k
Vq q_src 0 {vdd}
Rq q_src q 1k
Vqb qb_src 0 0
Rqb qb_src qb 1k
Xswitch vdd 0 q qb out1 out2 iin vg2 dump dac_switch
Xdump vdd 0 nbias iin dump dump dump_buffer
XCdump dump 0 cap_cmim w=36.5u l=36.5u

* photodiode, cathode at the supply; the servo sets its DC current
* The testbench adds Iph, the ideal photocurrent.
Cpd vdd iin 10p
Rpd vdd iin 100Meg

* integrators, reset held off
Xota1 vdd 0 vcm inn1 x1 nbias ota
Vinj1 inn1 iin DC 0 AC 0
Xota2 vdd 0 vcm inn2 x2 nbias ota
Vinj2 inn2 vg2 DC 0 AC 0
Xfilter iin x1 vg2 x2 0 loop_filter
Vrst_n rst_n 0 {vdd}
Xreset vdd 0 rst_n iin x1 vg2 x2 int_reset
Xclamp vdd iin x1 pdb input_clamp

* ALC DAC on iin, code 0 from 1 kohm sources; alc_noise sets other codes
Valc4 alc4_src 0 0
Valc3 alc3_src 0 0
Valc2 alc2_src 0 0
Valc1 alc1_src 0 0
Valc0 alc0_src 0 0
Ralc4 alc4_src alc4 1k
Ralc3 alc3_src alc3 1k
Ralc2 alc2_src alc2 1k
Ralc1 alc1_src alc1 1k
Ralc0 alc0_src alc0 1k
Xalc vdd 0 iref_alc ik iin alc4 alc3 alc2 alc1 alc0 alc_dac
* the ambient photocurrent that the ALC cancels, in uA on alc_ambient, noiseless
* It falls off as iin nears vdd, as a photodiode's current does. As an ideal
* 7.75 uA source it let the solver settle at ss, -20 C with iin above the supply.
Vambient alc_ambient 0 0
Bambient vdd iin I = 1u * v(alc_ambient) * tanh(max(v(vdd) - v(iin), 0) / 50m)

* comparator as the load of x2, clock held low
XRtap vcm vcmc 0 rsil w=0.5u l=1484u
XCtap vcmc 0 cap_cmim w=52u l=52u
Vclk clk 0 0
Xcmp vdd 0 clk x2 vcmc outp outn nbias pdb strongarm
XCvcm vcm 0 cap_cmim w=52u l=52u

* photocurrent at full scale, the DC that DAC1 sinks while held on; noiseless
Ifs vdd iin DC 2u

* DC servos, noiseless, corners far below 10 Hz
* Each integrates its output's offset from vcm into a current at its virtual
* ground. Servo 1 carries only what DAC1 sinks beyond Ifs, so its balanced
* point is near 0 at every corner and x1 sits within a fraction of a mV of vcm;
* while it carried all 2 uA (servo1 near 2) the solver found no operating point
* at ff, -20 C, 1.32 V. The current is bounded by tanh, because an unbounded
* servo lets the solver settle on a false point with the OTA input far off.
* Rservo sets the DC gain to 1000. With 1 Gohm (gain 1e6) the solver found no
* operating point at ff, -20 C, 1.32 V, nor at 27 C, 1.32 V. Above 1 uHz the
* servo is the same integrator.
Gsense1 0 servo1 x1 vcm 1m
Cservo1 servo1 0 1
Rservo1 servo1 0 1e6 noisy=0
Bdrive1 0 iin I = 5u * tanh(v(servo1) / 5)
Gsense2 0 servo2 x2 vcm 1m
Cservo2 servo2 0 1
Rservo2 servo2 0 1e6 noisy=0
Bdrive2 0 vg2 I = 5u * tanh(v(servo2) / 5)
.nodeset v(iin)=0.68 v(x1)=0.68 v(vg2)=0.68 v(x2)=0.68 v(servo1)=0 v(servo2)=-0.5

* 1 Tohm from every node to ground
* Without it the operating point failed at ss, -20 C with the passives at bcs,
* and the transient fallback settled on a point with the servos at their limits.
.options rshunt=1e12
