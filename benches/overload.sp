verapulse input overload testbench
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
.param inormal=1e-6
.param ioverload=3e-6
.param period={1/512k}
.param tramp=10u
.param tclock=15u
.param trelease=90u
.param tedge=100n
.param tover={trelease + 20*period}
.param treturn={tover + 100*period}
.param tstop={trelease + 472*period}

* supply, 10 us ramp, ideal as in the density testbench
Vsup vdd 0 PWL(0 0 {tramp} {vdd})

* photodiode, cathode at the supply, with its junction
* 1 uA through the settling clocks, 3 uA for 100 clocks, then 1 uA again
Iph vdd iin PWL(0 {inormal} {tover} {inormal} {tover + tedge} {ioverload}
+ {treturn} {ioverload} {treturn + tedge} {inormal})
Cpd vdd iin 10p
Rpd vdd iin 100Meg
Dpd iin vdd dphoto
.model dphoto D(IS=1e-14 N=1)

* 1 uA reference sink, ramped with the supply
Iref iref 0 PWL(0 0 {tramp} 1u)
Rref iref 0 1G
Cref iref 0 1p

* clock and reset
Xclk clk_src clock_source delay={tclock} high={vdd} period={period}
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 10n} {vdd})
Rrst rst_src rst_n 1k

* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

Xdut vdd 0 iin iref clk rst_n pd q iref_alc ik dsm

* flip-flop D input, as in the density testbench
Cload q 0 3f

* rshunt as in the density testbench, against stops at clock edges
.options method=trap reltol=1e-4 rshunt=1e12
.save v(rst_n) v(clk) v(q) v(iin) v(xdut.x1) v(xdut.x2) v(xdut.vcm)
.tran 100n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata overload.txt v(rst_n) v(clk) v(q) v(iin) v(xdut.x1) v(xdut.x2) v(xdut.vcm)
.endc

.end
