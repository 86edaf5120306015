DAC1 charge per clock for each pair of previous and present bits, iin held by OTA1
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

* chain, chain held by OTA1, supply, clock and bit sequence
.include dac_chain.inc

* x2 a small and a large step either side of vcm, each through 10 kohm and
* 1 pF standing in for the second OTA's output, each from its chain's own vcm
Bsmall_h xhs_src 0 V = v(vcm_hs) + {small}*(2*v(bits) - 1)
Rsmall_h xhs_src x2_hs 10k
Csmall_h x2_hs 0 1p
Blarge_h xhl_src 0 V = v(vcm_hl) + {large}*(2*v(bits) - 1)
Rlarge_h xhl_src x2_hl 10k
Clarge_h x2_hl 0 1p

* chains with iin held by OTA1; Vhold measures the current into iin
Xsmall_h vdd clk x2_hs vcm_hs iin_hs vgnd_hs q_hs held
Xlarge_h vdd clk x2_hl vcm_hl iin_hl vgnd_hl q_hl held
Vhold_s vgnd_hs iin_hs 0
Vhold_l vgnd_hl iin_hl 0

* The latch comes up with q = 1 at the operating point. The held chains start
* from q = 0 instead, so that their servos balance the state of the lead-in.
.ic v(q_hs)=0 v(xsmall_h.xchain.qb)={vdd} v(q_hl)=0 v(xlarge_h.xchain.qb)={vdd}

.options method=gear reltol=1e-4 trtol=1 rshunt=1e12
.save v(clk) v(q_hs) v(q_hl) i(vhold_s) i(vhold_l)
+ v(xsmall_h.x1) v(xlarge_h.x1) v(iin_hs) v(vcm_hs) v(vcm_hl)
.tran 10n {(lead+30)*period}

.control
set wr_singlescale
set wr_vecnames
run

* The held chains count only while x1 stays well inside OTA1's swing.
let x1_small = vecmax(abs(v(xsmall_h.x1) - v(vcm_hs)))
let x1_large = vecmax(abs(v(xlarge_h.x1) - v(vcm_hl)))
let x1_held_mv = 1000 * x1_large
if x1_small > x1_large
  let x1_held_mv = 1000 * x1_small
end
let iin_small = v(iin_hs) - v(vcm_hs)
let iin_held_mv = 1000 * iin_small[length(iin_small) - 1]
print x1_held_mv iin_held_mv
if x1_held_mv < 200
  wrdata charge.txt v(clk) v(q_hs) i(vhold_s) v(q_hl) i(vhold_l)
else
  echo "x1 left 200 mV around vcm in a held chain: no charge table"
end
.endc

.end
