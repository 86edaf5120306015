verapulse ALC gain testbench: the whole modulator with the ALC at code 20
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
.include ../cells/alc_dac.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include clock.inc

* Code 20 sinks 5 uA, so 5.5 and 6.5 uA of photocurrent leave 0.5 and 1.5 uA,
* a quarter and three quarters of full scale: the two densities differ by 0.5
* whatever the ALC's own error. Each current has its reset, 20 settling clocks
* and 200 counted clocks. With 300, as the density testbench counts, a run took
* 12 min 45 s at tt: the ALC's 111 devices add about 55 % to each time step.
.param vdd=1.2
.param iin_low=5.5u
.param iin_high=6.5u
.param period={1/512k}
.param tclock=1u
.param trelease=5u
.param treset={trelease + 222*period}
.param trelease2={treset + 10u}
.param tstop={trelease2 + 222*period}

* supply, on from the start; the bias is settled at the operating point, as in
* the wake testbench
Vsup vdd 0 {vdd}

* photodiode, cathode at the supply, with its junction; the current steps up
* while rst_n is low between the two counts
Iph vdd iin PWL(0 {iin_low} {treset} {iin_low} {treset + 100n} {iin_high})
Cpd vdd iin 10p
Rpd vdd iin 100Meg
Dpd iin vdd dphoto
.model dphoto D(IS=1e-14 N=1)

* 1 uA reference sink
Iref iref 0 1u
Rref iref 0 1G
Cref iref 0 1p

* clock, and rst_n released twice, 10 us of reset between the counts
Xclk clk_src clock_source delay={tclock} high={vdd} period={period}
Rclk clk_src clk 50
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 10n} {vdd} {treset} {vdd} {treset + 10n} 0
+ {trelease2} 0 {trelease2 + 10n} {vdd})
Rrst rst_src rst_n 1k

* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

* ALC code 20 (alc4 and alc2), from 1 kohm sources as a logic output drives it
Von on_src 0 {vdd}
Voff off_src 0 0
Ralc4 on_src alc4 1k
Ralc3 off_src alc3 1k
Ralc2 on_src alc2 1k
Ralc1 off_src alc1 1k
Ralc0 off_src alc0 1k

Xdut vdd 0 iin iref clk rst_n pd q iref_alc ik dsm
Xalc vdd 0 iref_alc ik iin alc4 alc3 alc2 alc1 alc0 alc_dac

* flip-flop D input (sg13g2_dfrbp_1, 1.5 to 2.7 fF)
Cload q 0 3f

* rshunt as in the density testbench, against stops at clock edges
.options method=trap reltol=1e-4 rshunt=1e12
.save v(rst_n) v(clk) v(q)
.tran 100n {tstop}

.control
set wr_singlescale
set wr_vecnames
run
wrdata bits.txt v(rst_n) v(clk) v(q)
.endc

.end
