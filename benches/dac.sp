* DAC current flatness over the first integrator's virtual-ground range

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dump_buffer.spice

.param vdd=1.2
.param qset=1

* supply
Vdd vdd 0 {vdd}

* reference sink
* 1 GOhm stands for the reference's output resistance. With 100 MOhm the
* 0.6 V on iref would add 0.6 % to the DAC current.
Iref iref 0 1u
Rref iref 0 1g

* DAC held toward iin, qset=0 flips it
Vq qsrc 0 {qset*vdd}
Rq qsrc q 1k
Vqb qbsrc 0 {(1-qset)*vdd}
Rqb qbsrc qb 1k

* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k
Xbias vdd 0 iref vcm iref_dac ik vg2 nbias pd pdb iref_alc bias
Xcore iref_dac ik out1 out2 0 dac_core
Xswitch vdd 0 q qb out1 out2 iin vg2 dump dac_switch
Xdump vdd 0 nbias iin dump dump dump_buffer

* virtual grounds
* Both follow a copy of vcm, so vcm itself carries no load.
Ecopy vcmcopy 0 vcm 0 1
Vsweep vcmcopy iin 0
Vvg2 vcmcopy vg2 0

.control
save v(vcm) v(dump) v(out1) v(out2) i(Vsweep)

* operating point, q = 1
op
let vcm_v = v(vcm)
let idac_ua = 1e6*i(Vsweep)
print vcm_v idac_ua
set out1_held = "$&v(out1)"
set out2_held = "$&v(out2)"
set dump_held = "$&v(dump)"

* common nodes and dump, q = 0
alterparam qset=0
reset
op
let node_step_mv = 1000*max(abs(v(out1) - $out1_held), abs(v(out2) - $out2_held))
let dump_offset_mv = 1000*max(abs($dump_held - v(vcm)), abs(v(dump) - v(vcm)))
print node_step_mv dump_offset_mv

* iin over vcm +-150 mV, q = 1
alterparam qset=1
reset
dc Vsweep -0.15 0.15 0.005
let idac = i(Vsweep)
let flatness_pct = 100*(vecmax(idac) - vecmin(idac))/idac[30]
print flatness_pct
set wr_singlescale
set wr_vecnames
wrdata dac_sweep.txt i(Vsweep)
.endc

.end
