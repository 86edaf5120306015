DAC1 charge per clock for each pair of previous and present bits
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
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
* buffers steer DAC1 between iin and dump. iin and vg2 are held at a copy of
* vcm, as the integrators hold them; the current into iin is the DAC's charge.
.subckt chain vdd clk x2 vcm iin vg2 q
Xbias vdd 0 iref vcm dump iref_dac ik vg2 nbias bias
Xcore iref_dac ik out1 out2 0 dac_core
Xswitch vdd 0 q qb out1 out2 iin vg2 dump dac_switch
* comparator reference tap, as in the top level (20 kohm, 4 pF)
Rtap vcm vcmc 20k
Ctap vcmc 0 4p
Xcmp vdd 0 clk x2 vcmc outp outn nbias strongarm
Xlatch vdd 0 outn outp q qb srlatch
* 1 uA reference sink with a real source impedance
Iref iref 0 1u
Rref iref 0 1G
* wire loads of the top level
Cw_dump dump 0 40f
Cw_q q 0 30f
Cw_qb qb 0 30f
Cw_outp outp 0 10f
Cw_outn outn 0 10f
Cw_vcm vcm 0 200f
* next-stage load on q
Cload q 0 3f
.ends chain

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

Xsmall vdd clk x2_s vcm_s iin_s vg2_s q_s chain
Xlarge vdd clk x2_l vcm_l iin_l vg2_l q_l chain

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
