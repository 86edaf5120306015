* verapulse modulator top level
.subckt dsm vdd vss iin iref clk rst_n pd q iref_alc ik

* bias, DAC and steering
* iref_alc (the ALC reference's gate line) and ik (the DAC's Vk) are pins for
* the ALC DAC (cells/alc_dac.spice), which sits beside the modulator on iin.
* icentre lands on vg2, so DAC2's mean is cancelled
Xbias vdd vss iref vcm iref_dac ik vg2 nbias pd pdb iref_alc bias
Xdac iref_dac ik out1 out2 vss dac_core
Xswitch vdd vss q qb out1 out2 iin vg2 dump dac_switch
Xdump vdd vss nbias iin dump dump dump_buffer

* integrators
Xota1 vdd vss vcm iin x1 nbias ota
Xota2 vdd vss vcm vg2 x2 nbias ota
Xfilter iin x1 vg2 x2 vss loop_filter
Xreset vdd vss rst_n iin x1 vg2 x2 int_reset
Xclamp vdd iin x1 pdb input_clamp

* comparator reference tap, 20 kohm and 4 pF
* A tap of its own keeps the StrongARM's kickback off the OTA inputs.
XRtap vcm vcmc vss rsil w=0.5u l=1484u
XCtap vcmc vss cap_cmim w=52u l=52u

* quantiser
Xcmp vdd vss clk x2 vcmc outp outn nbias pdb strongarm
Xlatch vdd vss outn outp q qb pdb srlatch

* decoupling
* The 2 pF on dump takes each change of q while the dump buffer answers,
* and the buffer's compensation counts on it.
XCvcm vcm vss cap_cmim w=52u l=52u
XCdump dump vss cap_cmim w=36.5u l=36.5u
XCsup1 vdd vss cap_cmim w=74.5u l=74.5u
XCsup2 vdd vss cap_cmim w=74.5u l=74.5u

* estimated wire loads
Cw_vcm vcm vss 200f
Cw_vcmc vcmc vss 30f
Cw_dump dump vss 40f
Cw_q q vss 30f
Cw_qb qb vss 30f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
Cw_clk clk vss 20f
Cw_nbias nbias vss 100f
Cw_rst_n rst_n vss 10f
Cw_pd pd vss 10f
Cw_pdb pdb vss 40f
Cw_iref_alc iref_alc vss 50f

.ends dsm
