Loop gain of the dump buffer, broken at its sense input

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dump_buffer.spice

.param vdd=1.2
.param qset=0

* supply and reference sink
Vdd vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1g

* DAC1 on dump, qset=1 puts it on iin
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

* virtual grounds at a copy of vcm
Ecopy vcmcopy 0 vcm 0 1
Vin vcmcopy iin 0
Vvg2 vcmcopy vg2 0

* buffer with the injection between dump and its sense input
* sense is a gate, so a voltage injection there reads the loop gain directly.
Xdump vdd 0 nbias iin dump sense dump_buffer
Vinj sense dump DC 0 AC 1

* top-level load on dump
XCdump dump 0 cap_cmim w=36.5u l=36.5u
Cw_dump dump 0 40f

.control
* DAC1 on dump (q = 0), 3 uA in the output stage
op
ac dec 40 1k 1g
let loop = -v(dump) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf_q0_hz when gain = 0 fall = last
meas ac cross_q0_deg find phase at = ugf_q0_hz
let pm_q0_deg = 180 + cross_q0_deg
print pm_q0_deg
set pm_q0 = "$&pm_q0_deg"

* DAC1 on iin (q = 1), 2 uA in the output stage
alterparam qset=1
reset
op
ac dec 40 1k 1g
let loop = -v(dump) / v(sense)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
meas ac ugf_q1_hz when gain = 0 fall = last
meas ac cross_q1_deg find phase at = ugf_q1_hz
let pm_q1_deg = 180 + cross_q1_deg
print pm_q1_deg

* the worse state
let pm_deg = pm_q1_deg
if $pm_q0 < pm_q1_deg
  let pm_deg = $pm_q0
end
print pm_deg
.endc

.end
