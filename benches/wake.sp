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
.param tramp=10u
.param tclock=15u
.param trelease=90u
.param tsleep={trelease + 10*period}
.param twake={tsleep + 50u}
.param trestart={twake + 80u}
.param tstop={trestart + 322*period}

* supply, 10 us ramp, ideal as in the density testbench
Vsup vdd 0 PWL(0 0 {tramp} {vdd})

* photodiode, cathode at the supply, with its junction
Iph vdd iin DC {iin}
Cpd vdd iin 10p
Rpd vdd iin 100Meg
Dpd iin vdd dphoto
.model dphoto D(IS=1e-14 N=1)

* 1 uA reference sink, ramped with the supply and off for as long as pd is high
Iref iref 0 PWL(0 0 {tramp} 1u {tsleep} 1u {tsleep + 1u} 0 {twake} 0 {twake + 1u} 1u)
Rref iref 0 1G
Cref iref 0 1p

* clock running throughout
Xclk clk_src clock_source delay={tclock} high={vdd} period={period}
Rclk clk_src clk 50

* reset released after power-up, asserted with pd, released 80 us after pd falls
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 10n} {vdd} {tsleep} {vdd} {tsleep + 10n} 0
+ {trestart} 0 {trestart + 10n} {vdd})
Rrst rst_src rst_n 1k

* power-down for 50 us
Vpower power_src 0 PWL(0 0 {tsleep} 0 {tsleep + 10n} {vdd} {twake} {vdd} {twake + 10n} 0)
Rpower power_src pd 1k

Xdut vdd 0 iin iref clk rst_n pd q dsm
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
