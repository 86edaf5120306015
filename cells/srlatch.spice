* NAND SR latch with active-low set and reset

.subckt srlatch vdd vss sn rn q qb pdb

* set gate, q = nand(sn, qb)
* 1 um for about 25 fF of load. The third device in each stack matches the
* reset gate's pdb input, so q and qb keep equal drive and loads.
XMsp1 q sn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsp2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsp3 q vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMsn1 q sn ns vss sg13_lv_nmos w=1u l=0.13u
XMsn2 ns qb nsd vss sg13_lv_nmos w=1u l=0.13u
XMsn3 nsd vdd vss vss sg13_lv_nmos w=2u l=0.13u

* reset gate, qb = nand(rn, q, pdb)
* pdb low forces qb high, so q is 0 in power-down whatever the latch held.
XMrp1 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrp2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMrp3 qb pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMrn1 qb rn nr vss sg13_lv_nmos w=1u l=0.13u
XMrn2 nr q npd vss sg13_lv_nmos w=1u l=0.13u
XMrn3 npd pdb vss vss sg13_lv_nmos w=2u l=0.13u

.ends srlatch
