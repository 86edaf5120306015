verapulse reset testbench, clock stopped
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

.param vdd=1.2
.param trelease=0.5u
.param treset=12u
.param tcheck={treset + 10u}

* supply, on from the start so that the bias is settled at the operating point
Vsup vdd_bench 0 {vdd}
Vmeas vdd_bench vdd 0

* photodiode at full scale, cathode at the supply
* With DAC1 held on dump, the whole 2 uA and the shunt's 4 to 7 nA flow into
* iin and through the C1 switch, the most that the input range gives. DAC2
* then sinks 1 uA from vg2 against the 0.5 uA centring source, which puts
* 0.5 uA through the C2 switch, as in the other state. That state (no light,
* DAC1 on iin) sets the shunt current against the DAC and gave 2.21 mV
* against 2.25 mV at slow.
Iph vdd_bench iin DC 2u
Cpd vdd_bench iin 10p
Rpd vdd_bench iin 100Meg
Dpd iin vdd_bench dphoto
.model dphoto D(IS=1e-14 N=1)

* 1 uA reference sink
Iref iref 0 1u
Rref iref 0 1G
Cref iref 0 1p

* clock held low
Vclk clk_src 0 0
Rclk clk_src clk 50

* reset on at the operating point, off while the integrators drift, on at treset
* 11.5 us of drift at 2 uA takes both integrators 0.35 to 0.69 V off over the
* corners and crossings.
Vrst rst_src 0 PWL(0 0 {trelease} 0 {trelease + 10n} {vdd} {treset} {vdd} {treset + 10n} 0)
Rrst rst_src rst_n 1k

* power-down off
Vpower power_src 0 0
Rpower power_src pd 1k

Xdut vdd 0 iin iref clk rst_n pd q iref_alc ik dsm

* flip-flop D input (sg13g2_dfrbp_1)
Cload q 0 3f

* DAC1 on dump (q = 0)
* With the clock held low the latch keeps whatever state the operating point
* gives it, so the state is set here and checked below.
.ic v(q)=0 v(xdut.qb)={vdd}

.options method=trap reltol=1e-4 rshunt=1e12
.save v(q) v(iin) v(xdut.x1) v(xdut.vg2) v(xdut.x2) v(xdut.vcm)
.tran 50n {tcheck + 1u}
.csparam treset={treset}
.csparam tcheck={tcheck}
.csparam vdd={vdd}

.control
run
let across1 = v(xdut.x1) - v(iin)
let across2 = v(xdut.x2) - v(xdut.vg2)
meas tran start1 find across1 at=$&treset
meas tran start2 find across2 at=$&treset
meas tran end1 find across1 at=$&tcheck
meas tran end2 find across2 at=$&tcheck
meas tran q_held find v(q) at=$&treset
meas tran vcm_v find v(xdut.vcm) at=$&treset

* state when rst_n falls
let start_x1_mv = 1000*start1
let start_x2_mv = 1000*start2
let q_held_vdd = q_held/$&vdd
print start_x1_mv start_x2_mv q_held_vdd vcm_v

* larger offset 10 us later, only from a true start
let settle_mv = 1000*abs(end1)
if abs(end2) gt abs(end1)
  let settle_mv = 1000*abs(end2)
end
if abs(start1) ge 0.3 & abs(start2) ge 0.3 & q_held_vdd lt 0.1
  print settle_mv
else
  echo "no figure: an integrator started under 0.3 V off, or DAC1 was not on dump"
end
.endc

.end
