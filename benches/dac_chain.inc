* DAC1 charge testbenches: the chain from the clock to the charge on iin, the
* chain held by OTA1, the supply, the clock and the bit sequence. Included by
* dac_charge.sp (chains with iin held at a copy of vcm) and dac_charge_held.sp
* (chains with iin held by OTA1), which set period, small, large and lead.

* The path from the clock to the charge on iin, as in the modulator: the
* comparator decides on the rising clock edge, the latch holds q, the switch
* buffers steer DAC1 between iin and dump, and the dump buffer holds dump.
* The current into iin is the DAC's charge.
.subckt chain vdd clk x2 vcm iin vg2 q nbias
Xbias vdd 0 iref vcm iref_dac ik vg2 nbias pd pdb iref_alc bias
Xcore iref_dac ik out1 out2 0 dac_core
Vpower power_src 0 0
Rpower power_src pd 1k
Xswitch vdd 0 q qb out1 out2 iin vg2 dump dac_switch
Xdump vdd 0 nbias iin dump dump dump_buffer
* comparator reference tap, as in the top level (20 kohm, 4 pF)
Rtap vcm vcmc 20k
Ctap vcmc 0 4p
Xcmp vdd 0 clk x2 vcmc outp outn nbias pdb strongarm
Xlatch vdd 0 outn outp q qb pdb srlatch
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
* operating point of the four chains in one deck failed at the slow corner. x1 then sits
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
