* StrongARM comparator with static preamplifier

.subckt strongarm vdd vss clk inp inn outp outn nbias pdb

* preamplifier tail, one nbias unit
XMpt ps nbias vss vss sg13_lv_nmos w=4u l=4u

* preamplifier pair, 8 um2 for matching
* The static pair keeps the latch kickback off x2 and the vcm tap. Its
* inp-side drain (am) falls as inp rises, so the latch pair takes ap and am
* crossed.
XMpa am inp ps vss sg13_lv_nmos w=4u l=2u
XMpb ap inn ps vss sg13_lv_nmos w=4u l=2u

* loads, gain about 4
* The cross-coupled pair is half the width of the diodes. It must stay
* narrower than the diodes, or the stage latches and the comparator gains
* hysteresis.
XMla am am vdd vdd sg13_lv_pmos w=2u l=2u
XMlb ap ap vdd vdd sg13_lv_pmos w=2u l=2u
XMxa am ap vdd vdd sg13_lv_pmos w=1u l=2u
XMxb ap am vdd vdd sg13_lv_pmos w=1u l=2u

* kickback reservoirs, 150 fF
XCam am vss cap_cmim w=10u l=10u
XCap ap vss cap_cmim w=10u l=10u

* clock buffer, small load on clk
* The first stage is a NAND with pdb, so power-down holds clki low and the
* latch in precharge.
XMb1n clkb clk nclk vss sg13_lv_nmos w=0.6u l=0.13u
XMb1s nclk pdb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMb1p clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMb1q clkb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMb2n clki clkb vss vss sg13_lv_nmos w=1u l=0.13u
XMb2p clki clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* tail switch
XMtail tail clki vss vss sg13_lv_nmos w=2u l=0.13u

* latch input pair
XMinp dn ap tail vss sg13_lv_nmos w=2u l=1u
XMinn dp am tail vss sg13_lv_nmos w=2u l=1u

* cross-coupled latch, 0.26 um for matching
XMln ln lp dn vss sg13_lv_nmos w=1u l=0.26u
XMlp lp ln dp vss sg13_lv_nmos w=1u l=0.26u
XMhn ln lp vdd vdd sg13_lv_pmos w=2u l=0.26u
XMhp lp ln vdd vdd sg13_lv_pmos w=2u l=0.26u

* precharge
XMrn ln clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrp lp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrdn dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrdp dp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters
* Two inverters on each side give the latch nodes equal loads whatever state
* the SR latch holds.
XMo1n lnb ln vss vss sg13_lv_nmos w=0.3u l=0.13u
XMo1p lnb ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMo2n outn lnb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMo2p outn lnb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMo3n lpb lp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMo3p lpb lp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMo4n outp lpb vss vss sg13_lv_nmos w=0.6u l=0.13u
XMo4p outp lpb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

.ends strongarm
