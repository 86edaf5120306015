Loop gain of the bias cell's gate-helper loop, broken at the follower's gate
.param cref=1p

* supply and 1 uA reference sink
Vsup vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1G
Cref iref 0 {cref}

* bias with its follower gate on a pin of its own, and the DAC core as the load of iref_dac
Xbias vdd 0 iref follower_gate vcm iref_dac ik icentre nbias pd pdb iref_alc bias_open
Xdac iref_dac ik out1 out2 0 dac_core

* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

* DAC outputs and the centring source at a copy of vcm, as the integrators hold them
Ehold hold 0 vcm 0 1
Vout1 hold out1 0
Vout2 hold out2 0
Vcentre hold icentre 0

* injection in series with the follower's gate
* The gate is a few fF against the 16.8 pF on iref, so a voltage injection
* here reads the loop gain directly.
Vinj follower_gate iref DC 0 AC 1

.control
op
ac dec 40 1 100meg
let loop = -v(iref) / v(follower_gate)
let loop_re = real(loop)
let loop_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_re loop_im
.endc

.end
