Output range of both integrator OTAs with their DC loads, for the model
.param vdiff=0

* supply and reference sink
Vdd vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1g

* bias with the DAC core as its load, DAC outputs held at vcm
Xbias vdd 0 iref vcm iref_dac ik icentre nbias pd pdb iref_alc bias
Xcore iref_dac ik out1 out2 0 dac_core
Vpower power_src 0 0
Rpower power_src pd 1k
Ecopy vcmcopy 0 vcm 0 1
Vout1 vcmcopy out1 0
Vout2 vcmcopy out2 0
Vcentre vcmcopy icentre 0

* both inverting inputs at vcm + vd
Vd vd 0 0
Binn inn 0 V = v(vcm) + v(vd)

* OTA1 drives R12 into a vg2 held at vcm; OTA2 drives only capacitance at DC
Xota1 vdd 0 vcm inn x1 nbias ota
Xfilter iin_hold x1 vg2_hold x2_hold 0 loop_filter
Viin vcmcopy iin_hold 0
Vvg2 vcmcopy vg2_hold 0
Vx2 vcmcopy x2_hold 0
Xota2 vdd 0 vcm inn x2 nbias ota

.control
dc vd -20m 20m 20u
let x1_v = v(x1) - v(vcm)
let x2_v = v(x2) - v(vcm)
set wr_singlescale
set wr_vecnames
wrdata ota_limits.txt x1_v x2_v
.endc

.end
