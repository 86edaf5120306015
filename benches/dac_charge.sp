DAC1 charge per clock for each pair of previous and present bits, iin held at a copy of vcm
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dump_buffer.spice
.include ../cells/ota.spice
.include ../cells/loop_filter.spice
.include ../cells/strongarm.spice
.include ../cells/srlatch.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include clock.inc

.param vdd=1.2
.param period={1/512k}
.param small=3m
.param large=150m
.param lead=8

* chain, supply, clock and bit sequence
.include dac_chain.inc

* x2 a small and a large step either side of vcm, each through 10 kohm and
* 1 pF standing in for the second OTA's output
Bsmall xs_src 0 V = v(vcm_s) + {small}*(2*v(bits) - 1)
Rsmall xs_src x2_s 10k
Csmall x2_s 0 1p
Blarge xl_src 0 V = v(vcm_l) + {large}*(2*v(bits) - 1)
Rlarge xl_src x2_l 10k
Clarge x2_l 0 1p

* chains with iin held at a copy of vcm
Xsmall vdd clk x2_s vcm_s iin_s vg2_s q_s nbias_s chain
Xlarge vdd clk x2_l vcm_l iin_l vg2_l q_l nbias_l chain

* virtual grounds at copies of vcm
Es hold_s 0 vcm_s 0 1
Vin_s hold_s iin_s 0
Vvg2_s hold_s vg2_s 0
El hold_l 0 vcm_l 0 1
Vin_l hold_l iin_l 0
Vvg2_l hold_l vg2_l 0

.options method=gear reltol=1e-4 trtol=1 rshunt=1e12
.save v(clk) v(q_s) v(q_l) i(vin_s) i(vin_l)
.tran 10n {(lead+30)*period}

.control
set wr_singlescale
set wr_vecnames
run
wrdata charge.txt v(clk) v(q_s) i(vin_s) v(q_l) i(vin_l)
.endc

.end
