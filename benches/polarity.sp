Comparator and latch polarity, delay, offset and kickback
.include ../cells/strongarm.spice
.include ../cells/srlatch.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include clock.inc
.param vdd=1.2
.param period=1.953125u
.param vcm=0.68

* supply
Vsupply vdd 0 {vdd}

* clock through 1 kohm and a 20 fF wire
Xclock clk_source clock_source delay={period/2} high={vdd} period={period}
Rclock clk_source clk 1k
Cclock clk 0 20f

* nbias diode, as in the bias cell
Ibias 0 nbias 1u
XMbias nbias nbias 0 0 sg13_lv_nmos w=4u l=4u

* decoupled vcm tap
Vtap tap_source 0 {vcm}
Rtap tap_source inn 100k
Ctap inn 0 2p

* x2 steps, then a ramp of 1 mV a clock
* The 10 kohm and 1 pF stand in for the second OTA output at high frequency.
Vx2 x2_source 0 PWL(0 {vcm+5m} {3*period} {vcm+5m} {3*period+10n} {vcm-5m}
+ {6*period} {vcm-5m} {6*period+10n} {vcm+5m}
+ {8*period} {vcm+5m} {8*period+10n} {vcm-1m}
+ {9*period} {vcm-1m} {9*period+10n} {vcm+1m}
+ {10*period} {vcm+1m} {10*period+10n} {vcm-40m}
+ {90*period+10n} {vcm+40m})
Rx2 x2_source inp 10k
Cx2 inp 0 1p

* comparator and latch
* power-down off
Vpower power_src 0 {vdd}
Rpower power_src pdb 1k

Xcomparator vdd 0 clk inp inn outp outn nbias pdb strongarm
Xlatch vdd 0 outn outp q qb pdb srlatch

* next-stage loads
Cq q 0 25f
Cqb qb 0 20f

* Keep these options. With looser ones the step control stepped over the
* one-nanosecond decision and the latch resolved on numerical error, and some
* mismatch draws stopped with a timestep too small at a clock edge.
.options method=gear reltol=1e-4 trtol=1 rshunt=1e12
.tran 5n {91*period}

.control
save v(clk) v(q) v(inp) v(inn) v(x2_source) v(tap_source) v(vdd) i(vsupply)
run
let period = 1.953125e-6
let half = v(vdd)[0]/2

* polarity, worse of the two high samples
let t = 3.4*period
meas tran q_volts_high find v(q) at=$&t
let t = 6.4*period
meas tran q_volts_low find v(q) at=$&t
let t = 8.4*period
meas tran q_volts_high_again find v(q) at=$&t
let q_above = (q_volts_high + q_volts_high_again - abs(q_volts_high - q_volts_high_again))/2/(2*half)
let q_below = abs(q_volts_low)/(2*half)

* delay for 1 mV, both directions
let t = 8.4*period
meas tran delay_fall trig v(clk) val=$&half rise=1 td=$&t targ v(q) val=$&half fall=1 td=$&t
let t = 9.4*period
meas tran delay_rise trig v(clk) val=$&half rise=1 td=$&t targ v(q) val=$&half rise=1 td=$&t
let delay_ns = 1e9*(delay_fall + delay_rise + abs(delay_fall - delay_rise))/2

* kickback, peak deviation over one clock
let t = 1.45*period
let t_end = 2.45*period
meas tran inp_settled find v(inp) at=$&t
meas tran inp_high max v(inp) from=$&t to=$&t_end
meas tran inp_low min v(inp) from=$&t to=$&t_end
meas tran inn_settled find v(inn) at=$&t
meas tran inn_high max v(inn) from=$&t to=$&t_end
meas tran inn_low min v(inn) from=$&t to=$&t_end
let kick_up = inp_high - inp_settled
let kick_down = inp_settled - inp_low
let kick_inp_mv = 1e3*(kick_up + kick_down + abs(kick_up - kick_down))/2
let kick_up = inn_high - inn_settled
let kick_down = inn_settled - inn_low
let kick_inn_mv = 1e3*(kick_up + kick_down + abs(kick_up - kick_down))/2

* supply current over nine clocks
let t = period
let t_end = 10*period
meas tran supply_average avg i(vsupply) from=$&t to=$&t_end
let supply_ua = -1e6*supply_average

* offset from the input ramp, 1 mV a clock
let t = 10.6*period
meas tran x2_flip find v(x2_source) when v(q)=$&half rise=1 td=$&t
meas tran tap_level find v(tap_source) at=$&t
let offset_mv = 1e3*(x2_flip - tap_level) - 0.5

echo "q_above = $&q_above"
echo "q_below = $&q_below"
echo "delay_ns = $&delay_ns"
echo "kick_inp_mv = $&kick_inp_mv"
echo "kick_inn_mv = $&kick_inn_mv"
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
.endc

.end
