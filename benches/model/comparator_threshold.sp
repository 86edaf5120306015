Comparator threshold and hysteresis from slow ramps of x2, for the model
.include ../clock.inc

.param period={1/512k}
.param lead=8
.param clocks=40
.param span=4m

* The comparator path as in the modulator: bias, the vcm tap, StrongARM and
* latch, with the top level's wire loads and the switch buffers' load on q.
.subckt chain vdd clk x2 vcm q
Xbias vdd 0 iref vcm iref_dac ik icentre nbias pd pdb iref_alc bias
Xcore iref_dac ik out1 out2 0 dac_core
Vpower power_src 0 0
Rpower power_src pd 1k
Ecopy vcmcopy 0 vcm 0 1
Vout1 vcmcopy out1 0
Vout2 vcmcopy out2 0
Vcentre vcmcopy icentre 0
XRtap vcm vcmc 0 rsil w=0.5u l=1484u
XCtap vcmc 0 cap_cmim w=52u l=52u
Xcmp vdd 0 clk x2 vcmc outp outn nbias pdb strongarm
Xlatch vdd 0 outn outp q qb pdb srlatch
Iref iref 0 1u
Rref iref 0 1G
Cw_q q 0 30f
Cw_qb qb 0 30f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_vcm vcm 0 200f
Cload q 0 25f
.ends chain

* supply
Vdd vdd 0 {vdd}

* 512 kHz clock, rising at period/2 + k period
Xclk clk_src clock_source delay={period/2} high={vdd} period={period}
Rclk clk_src clk 50

* x2 ramps by 2 span over the counted clocks, up in one copy and down in the
* other, each through 10 kohm and 1 pF standing in for the second OTA's output
Vramp ramp 0 PWL(0 0 {lead*period} 0 {(lead+clocks)*period} 1)
Bup xu_src 0 V = v(vcm_u) - {span} + {2*span}*v(ramp)
Rup xu_src x2_u 10k
Cup x2_u 0 1p
Bdown xd_src 0 V = v(vcm_d) + {span} - {2*span}*v(ramp)
Rdown xd_src x2_d 10k
Cdown x2_d 0 1p

Xup vdd clk x2_u vcm_u q_u chain
Xdown vdd clk x2_d vcm_d q_d chain

.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(q_u) v(x2_u) v(vcm_u) v(q_d) v(x2_d) v(vcm_d)
.tran 10n {(lead+clocks+1)*period}

.control
set wr_singlescale
set wr_vecnames
run
let in_u = v(x2_u) - v(vcm_u)
let in_d = v(x2_d) - v(vcm_d)
wrdata threshold.txt v(clk) v(q_u) in_u v(q_d) in_d
.endc

.end
