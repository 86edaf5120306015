* NAND SR latch with active-low set and reset

.subckt srlatch vdd vss sn rn q qb

* set gate, q = nand(sn, qb), 1 um for about 25 fF of load
XMsp1 q sn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsn1 q sn ns vss sg13_lv_nmos w=1u l=0.13u
XMsn2 ns qb vss vss sg13_lv_nmos w=1u l=0.13u

* reset gate, qb = nand(rn, q)
XMrp1 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrn1 qb rn nr vss sg13_lv_nmos w=1u l=0.13u
XMrn2 nr q vss vss sg13_lv_nmos w=1u l=0.13u

.ends srlatch
