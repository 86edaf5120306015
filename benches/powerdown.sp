verapulse power-down testbench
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

.param vdd=1.2
.param alc_code=31
.param period={1/512k}
.param tclock=1u
.param tstart={tclock + 10*period}
.param tstop={tstart + 10*period}

* supply and its ammeter
Vsup vdd_bench 0 {vdd}
Vmeas vdd_bench vdd 0

* photodiode at 2 uA on the circuit's side of the ammeter
* Its current circulates through the clamp and must not count, while any of
* it that reaches vss is drawn from the supply and does.
Iph vdd iin DC 2u
Cpd vdd iin 10p
Rpd vdd iin 100Meg
Dpd iin vdd dphoto
.model dphoto D(IS=1e-14 N=1)

* reference off, as the chip's is in power-down
Rref iref 0 1G
Cref iref 0 1p

* power-down and reset asserted, clock running
Vpower power_src 0 {vdd}
Rpower power_src pd 1k
Rrst 0 rst_n 1k
Xclk clk_src clock_source delay={tclock} high={vdd} period={period}
Rclk clk_src clk 50

Xdut vdd 0 iin iref clk rst_n pd q iref_alc ik dsm

* ALC DAC on iin, its code from 1 kohm sources off the ammeter, as the logic's
* supply is. At code 31 any current that it still sank in power-down would flow
* from vdd through the clamp to vss and count; at code 0 its off units leak.
Valc4 alc4_src 0 {vdd * floor(alc_code / 16)}
Valc3 alc3_src 0 {vdd * (floor(alc_code / 8) - 2 * floor(alc_code / 16))}
Valc2 alc2_src 0 {vdd * (floor(alc_code / 4) - 2 * floor(alc_code / 8))}
Valc1 alc1_src 0 {vdd * (floor(alc_code / 2) - 2 * floor(alc_code / 4))}
Valc0 alc0_src 0 {vdd * (alc_code - 2 * floor(alc_code / 2))}
Ralc4 alc4_src alc4 1k
Ralc3 alc3_src alc3 1k
Ralc2 alc2_src alc2 1k
Ralc1 alc1_src alc1 1k
Ralc0 alc0_src alc0 1k
Xalc vdd 0 iref_alc ik iin alc4 alc3 alc2 alc1 alc0 alc_dac
Cload q 0 3f

* the latch starts holding a one, which power-down must clear
.ic v(q)={vdd} v(xdut.qb)=0

.options method=trap reltol=1e-4 rshunt=1e12
.save v(q) v(iin) v(xdut.x1) i(vmeas)
.tran 100n {tstop}
.csparam tstart={tstart}
.csparam tstop={tstop}
.csparam vdd={vdd}

.control
run

* supply current over ten whole clocks
meas tran supply_average avg i(vmeas) from=$&tstart to=$&tstop
let supply_ua = 1e6*supply_average

* iin and x1 over the whole run, as volts above vdd
meas tran iin_high max v(iin)
meas tran x1_high max v(xdut.x1)
let input_above_vdd_v = iin_high - $&vdd
if x1_high gt iin_high
  let input_above_vdd_v = x1_high - $&vdd
end

meas tran q_high max v(q) from=$&tstart to=$&tstop
let q_vdd = q_high/$&vdd

print supply_ua input_above_vdd_v q_vdd
.endc

.end
