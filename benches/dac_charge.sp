DAC1 charge per clock for each pair of previous and present bits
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

* The path from the clock to the charge on iin, as in the modulator: the
* comparator decides on the rising clock edge, the latch holds q, the switch
* buffers steer DAC1 between iin and dump, and the dump buffer holds dump.
* The current into iin is the DAC's charge.
.subckt chain vdd clk x2 vcm iin vg2 q nbias
Xbias vdd 0 iref vcm iref_dac ik vg2 nbias bias
Xcore iref_dac ik out1 out2 0 dac_core
Xswitch vdd 0 q qb out1 out2 iin vg2 dump dac_switch
Xdump vdd 0 nbias iin dump dump dump_buffer
* comparator reference tap, as in the top level (20 kohm, 4 pF)
Rtap vcm vcmc 20k
Ctap vcmc 0 4p
Xcmp vdd 0 clk x2 vcmc outp outn nbias strongarm
Xlatch vdd 0 outn outp q qb srlatch
* 1 uA reference sink with a real source impedance
* The sink is bounded below 0 V, as a real one is. With an ideal one the
* operating point of the four chains together failed at the slow corner.
Bref iref 0 I = 1u*tanh(max(v(iref), 0)/50m)
Rref iref 0 1G
* dump's 2 pF and the wire loads of the top level
XCdump dump 0 cap_cmim w=36.5u l=36.5u
Cw_dump dump 0 40f
Cw_q q 0 30f
Cw_qb qb 0 30f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_vcm vcm 0 200f
* next-stage load on q
Cload q 0 3f
.ends chain

* The chain with iin held by the first integrator in place: OTA1, C1, and R12
* toward vg2, which is held at a copy of vcm. x2 of the loop filter is tied to
* vg2, so C2 is shorted. iin then sits at vcm plus OTA1's offset, and falls
* by OTA1's slope error, about 4 mV, while DAC1 sinks from it.
.subckt held vdd clk x2 vcm iin vgnd q
Xchain vdd clk x2 vcm iin vg2 q nbias chain
Xota1 vdd 0 vcm vgnd x1 nbias ota
Xfilter vgnd x1 vg2 vg2 0 loop_filter
Evg2 vg2 0 vcm 0 1

* photodiode, and from the first window on a photocurrent equal to the bit
* pattern's mean DAC1 current (14 ones in 30 clocks), so x1 stays near vcm
Cpd vdd vgnd 10p
Rpd vdd vgnd 100Meg
Iph vdd vgnd PWL(0 0 {(lead+0.5)*period} 0 {(lead+0.5)*period+10n} {2u*14/30})

* DC servo for the operating point only, noiseless
* Its time constant is hours, so it holds through the run what it set at the
* operating point, where q is 0 and the photocurrent off. It is the servo of
* the small-signal testbenches with a 1000 times lower gain: with theirs the
* operating point of the four chains failed at the slow corner. x1 then sits
* a few mV from vcm.
Gsense 0 servo x1 vcm 1u
Cservo servo 0 1
Rservo servo 0 1e6 noisy=0
Bdrive 0 vgnd I = 5u * tanh(v(servo) / 5)
.ends held

* supply
Vdd vdd 0 {vdd}

* 512 kHz clock, rising at period/2 + k period, through 50 ohm as in the density testbench
Xclk clk_src clock_source delay={period/2} high={vdd} period={period}
Rclk clk_src clk 50

* Bit sequence, one value a clock, changed half a clock before the edge that
* decides it, after 8 clocks of zeros in which the DAC settles from the
* undecided latch of the operating point: 0 0 1 1 1 1 0 0 0 0 1 0 1 0 1 1 0 0 1 1 1 0 0 0 1 0 1 1 0 0.
* Windows 1 to 28 hold each pair of previous and present bits seven times.
Vbits bits 0 PWL(0 0
+ {(lead+2)*period} 0 {(lead+2)*period+10n} 1
+ {(lead+6)*period} 1 {(lead+6)*period+10n} 0
+ {(lead+10)*period} 0 {(lead+10)*period+10n} 1
+ {(lead+11)*period} 1 {(lead+11)*period+10n} 0
+ {(lead+12)*period} 0 {(lead+12)*period+10n} 1
+ {(lead+13)*period} 1 {(lead+13)*period+10n} 0
+ {(lead+14)*period} 0 {(lead+14)*period+10n} 1
+ {(lead+16)*period} 1 {(lead+16)*period+10n} 0
+ {(lead+18)*period} 0 {(lead+18)*period+10n} 1
+ {(lead+21)*period} 1 {(lead+21)*period+10n} 0
+ {(lead+24)*period} 0 {(lead+24)*period+10n} 1
+ {(lead+25)*period} 1 {(lead+25)*period+10n} 0
+ {(lead+26)*period} 0 {(lead+26)*period+10n} 1
+ {(lead+28)*period} 1 {(lead+28)*period+10n} 0)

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

* the same inputs to the chains held by OTA1, each from its own vcm
Bsmall_h xhs_src 0 V = v(vcm_hs) + {small}*(2*v(bits) - 1)
Rsmall_h xhs_src x2_hs 10k
Csmall_h x2_hs 0 1p
Blarge_h xhl_src 0 V = v(vcm_hl) + {large}*(2*v(bits) - 1)
Rlarge_h xhl_src x2_hl 10k
Clarge_h x2_hl 0 1p

Xsmall_h vdd clk x2_hs vcm_hs iin_hs vgnd_hs q_hs held
Xlarge_h vdd clk x2_hl vcm_hl iin_hl vgnd_hl q_hl held
Vhold_s vgnd_hs iin_hs 0
Vhold_l vgnd_hl iin_hl 0

* The latch comes up with q = 1 at the operating point. The held chains start
* from q = 0 instead, so that their servos balance the state of the lead-in.
.ic v(q_hs)=0 v(xsmall_h.xchain.qb)={vdd} v(q_hl)=0 v(xlarge_h.xchain.qb)={vdd}

* virtual grounds at copies of vcm
Es hold_s 0 vcm_s 0 1
Vin_s hold_s iin_s 0
Vvg2_s hold_s vg2_s 0
El hold_l 0 vcm_l 0 1
Vin_l hold_l iin_l 0
Vvg2_l hold_l vg2_l 0

.options method=gear reltol=1e-4 trtol=1 rshunt=1e12
.save v(clk) v(q_s) v(q_l) i(vin_s) i(vin_l) v(q_hs) v(q_hl) i(vhold_s) i(vhold_l)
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
  wrdata charge.txt v(clk) v(q_s) i(vin_s) v(q_l) i(vin_l) v(q_hs) i(vhold_s) v(q_hl) i(vhold_l)
else
  echo "x1 left 200 mV around vcm in a held chain: no charge table"
end
.endc

.end
