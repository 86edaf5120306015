verapulse density testbench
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
.param tcount={trelease + 20*period}
.param tend={trelease + 320*period}
.param tstop={tend + 2*period}

* supply, 10 us ramp
* The source is ideal: with 0.1 to 10 ohm in series, ngspice stopped at clock
* edges with 'timestep too small' (see the design failures).
Vsup vdd_bench 0 PWL(0 0 {tramp} {vdd})
Vmeas vdd_bench vdd 0

* photodiode, cathode at the supply: photocurrent, 10 pF, 100 Mohm, and its
* junction, which holds iin near the supply while the supply is still down
* (without it iin rose to 4.1 V during the ramp; see the design failures)
Iph vdd_bench iin DC {iin}
Cpd vdd_bench iin 10p
Rpd vdd_bench iin 100Meg
Dpd iin vdd_bench dphoto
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

* flip-flop D input (sg13g2_dfrbp_1, 1.5 to 2.7 fF)
Cload q 0 3f

* Keep rshunt. Without it the runs at the fast corner stopped with 'timestep too
* small' at clock edges once reltol was 7e-5 or tighter, naming an R12 node; the
* 1 Tohm to ground on every node takes 0.7 pA from iin (see the design failures).
.options method=trap reltol=1e-4 rshunt=1e12
.save v(rst_n) v(clk) v(q) v(vdd) i(vmeas)
.tran 100n {tstop}
.csparam tcount={tcount}
.csparam tend={tend}

.control
set wr_singlescale
set wr_vecnames
run
wrdata bits.txt v(rst_n) v(clk) v(q)
let supply_power = 1e6 * v(vdd) * i(vmeas)
meas tran power_uw avg supply_power from=$&tcount to=$&tend
.endc

.end
