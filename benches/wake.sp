verapulse wake-up testbench
.include ../cells/dsm.spice
.include ../cells/bias.spice
.include ../cells/dac_core.spice
.include ../cells/dac_switch.spice
.include ../cells/dump_buffer.spice
.include ../cells/ota.spice
.include ../cells/strongarm.spice
.include ../cells/srlatch.spice
.include ../cells/int_reset.spice
.include ../cells/input_clamp.spice
.include ../cells/loop_filter.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include clock.inc

.param vdd=1.2
.param iin=1e-6
.param period={1/512k}
.param tclock=1u
.param trelease=5u
.param running=8
.param tsleep={tclock + running*period}
.param twake={tsleep + 50u}
.param trestart={twake + 80u}
.param tresume={trestart - 2.4*period}
.param tstop={trestart + 321*period}

* supply, on from the start
* The bias is settled at the operating point, so the modulator runs after a
* few clocks. A supply ramp as in the density testbench would add 85 us and
* take the run past 3 minutes.
Vsup vdd 0 {vdd}

* photodiode, cathode at the supply, with its junction
Iph vdd iin DC {iin}
Cpd vdd iin 10p
Rpd vdd iin 100Meg
Dpd iin vdd dphoto
.model dphoto D(IS=1e-14 N=1)

* 1 uA reference sink, off for as long as pd is high
Iref iref 0 PWL(0 1u {tsleep} 1u {tsleep + 1u} 0 {twake} 0 {twake + 1u} 1u)
Rref iref 0 1G
Cref iref 0 1p

* clock stopped from power-down until two clocks before rst_n rises
* With the clock running throughout, the run took 3 min 7 s on one idle core
* and the bias settled 0.6 us later at slow. The powerdown testbench holds pd
* with the clock running.
Xclk1 clk_before clock_source delay={tclock} high={vdd} period={period} pulses={running}
Xclk2 clk_after clock_source delay={tresume} high={vdd} period={period}
Bclk clk_src 0 V = v(clk_before) + v(clk_after)
Rclk clk_src clk 50

* reset released after a few clocks, asserted with pd, released 80 us after pd falls
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 10n} {vdd} {tsleep} {vdd} {tsleep + 10n} 0
+ {trestart} 0 {trestart + 10n} {vdd})
Rrst rst_src rst_n 1k

* power-down for 50 us
Vpower power_src 0 PWL(0 0 {tsleep} 0 {tsleep + 10n} {vdd} {twake} {vdd} {twake + 10n} 0)
Rpower power_src pd 1k

Xdut vdd 0 iin iref clk rst_n pd q iref_alc ik dsm
Cload q 0 3f

* rshunt as in the density testbench, against stops at clock edges
.options method=trap reltol=1e-4 rshunt=1e12
.save v(pd) v(rst_n) v(clk) v(q) v(iref) v(xdut.iref_dac) v(xdut.nbias) v(xdut.vcm)
.tran 100n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wake.txt v(pd) v(rst_n) v(clk) v(q) v(iref) v(xdut.iref_dac) v(xdut.nbias) v(xdut.vcm)
.endc

.end
