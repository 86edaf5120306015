verapulse power-up testbench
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
.param period={1/512k}
.param tramp=10u
.param tclock=15u

* supply, 10 us ramp, ideal as in the density testbench
Vsup vdd 0 PWL(0 0 {tramp} {vdd})

* photodiode at 1 uA, cathode at the supply
Iph vdd iin DC 1u
Cpd vdd iin 10p
Rpd vdd iin 100Meg
Dpd iin vdd dphoto
.model dphoto D(IS=1e-14 N=1)

* 1 uA reference sink, ramped with the supply
Iref iref 0 PWL(0 0 {tramp} 1u)
Rref iref 0 1G
Cref iref 0 1p

* clock running, reset held
Xclk clk_src clock_source delay={tclock} high={vdd} period={period}
Rclk clk_src clk 50
Rrst 0 rst_n 1k

* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

Xdut vdd 0 iin iref clk rst_n pd q iref_alc ik dsm
Cload q 0 3f

.options method=trap reltol=1e-4 rshunt=1e12
.save v(vdd) v(iref) v(xdut.iref_dac) v(ik) v(xdut.nbias) v(xdut.vcm)
.tran 100n 200u

.control
set wr_singlescale
set wr_vecnames
run
wrdata bias.txt v(vdd) v(iref) v(xdut.iref_dac) v(ik) v(xdut.nbias) v(xdut.vcm)
.endc

.end
