DAC1, DAC2 and the centring current in both switch states, for the model
.param qset=1

* supply and reference sink
* 1 Gohm stands for the reference's output resistance.
Vdd vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1g

* switch drive
Vq qsrc 0 {qset*vdd}
Rq qsrc q 1k
Vqb qbsrc 0 {(1-qset)*vdd}
Rqb qbsrc qb 1k

Xbias vdd 0 iref vcm iref_dac ik icentre nbias pd pdb iref_alc bias
Xcore iref_dac ik out1 out2 0 dac_core
Vpower power_src 0 0
Rpower power_src pd 1k
Xswitch vdd 0 q qb out1 out2 iin vg2 dump dac_switch
Xdump vdd 0 nbias iin dump dump dump_buffer

* virtual grounds at a copy of vcm, each current in a source of its own
Ecopy vcmcopy 0 vcm 0 1
Viin vcmcopy iin 0
Vvg2 vcmcopy vg2 0
Vcentre vcmcopy icentre 0

.control
op
let vcm_v = v(vcm)
let dac1_q1_a = i(viin)
let dac2_q1_a = i(vvg2)
let centre_q1_a = -i(vcentre)
print vcm_v dac1_q1_a dac2_q1_a centre_q1_a

alterparam qset=0
reset
op
let dac1_q0_a = i(viin)
let dac2_q0_a = i(vvg2)
let centre_q0_a = -i(vcentre)
print dac1_q0_a dac2_q0_a centre_q0_a
.endc

.end
