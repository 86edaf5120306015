Comparator preamplifier noise at the latch's input, for the model
* The static preamplifier sets what the latch samples; clk is held low, so the
* latch is in precharge and the preamplifier's operating point is a DC one.

* supply and reference sink
Vdd vdd 0 {vdd}
Iref iref 0 1u
Rref iref 0 1g

Xbias vdd 0 iref vcm iref_dac ik icentre nbias pd pdb iref_alc bias
Xcore iref_dac ik out1 out2 0 dac_core
Vpower power_src 0 0
Rpower power_src pd 1k
Ecopy vcmcopy 0 vcm 0 1
Vout1 vcmcopy out1 0
Vout2 vcmcopy out2 0
Vcentre vcmcopy icentre 0

* x2 at vcm with the test signal, the reference input on its tap
Vin inp vcmcopy DC 0 AC 1
XRtap vcm vcmc 0 rsil w=0.5u l=1484u
XCtap vcmc 0 cap_cmim w=52u l=52u
Vclk clk 0 0
Xcmp vdd 0 clk inp vcmc outp outn nbias pdb strongarm

.control
op
ac dec 10 1 1k
let gain = abs(v(xcmp.am) - v(xcmp.ap))
let preamp_gain = gain[0]
print preamp_gain
noise v(xcmp.am, xcmp.ap) vin dec 20 1 10g
setplot noise2
let output_noise_v = onoise_total
print output_noise_v
.endc

.end
