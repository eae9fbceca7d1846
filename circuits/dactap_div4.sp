* dactap divide by four
.subckt dactap_div4 ck rst ck4 vdd vss

* clock phases, shared by both flip-flops
Nc1 ckb ck vss vss nmos_lvt l=20n nfin=2
Nc2 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nc3 ckd ckb vss vss nmos_lvt l=20n nfin=2
Nc4 ckd ckb vdd vdd pmos_lvt l=20n nfin=2

* first stage, master passes while ck is low
Nat1n am1 ckb q2b vss nmos_lvt l=20n nfin=1
Nat1p am1 ckd q2b vdd pmos_lvt l=20n nfin=1
Nag1p1 ax1 am1 vdd vdd pmos_lvt l=20n nfin=2
Nag1p2 am2 rst ax1 vdd pmos_lvt l=20n nfin=2
Nag1n1 am2 am1 vss vss nmos_lvt l=20n nfin=1
Nag1n2 am2 rst vss vss nmos_lvt l=20n nfin=1
Naf1n am3 am2 vss vss nmos_lvt l=20n nfin=1
Naf1p am3 am2 vdd vdd pmos_lvt l=20n nfin=1
Nat2n am1 ckd am3 vss nmos_lvt l=20n nfin=1
Nat2p am1 ckb am3 vdd pmos_lvt l=20n nfin=1

* first stage, slave passes while ck is high, reset clears q at once
Nat3n as1 ckd am2 vss nmos_lvt l=20n nfin=1
Nat3p as1 ckb am2 vdd pmos_lvt l=20n nfin=1
Nag2p1 ax2 as1 vdd vdd pmos_lvt l=20n nfin=2
Nag2p2 q1 rst ax2 vdd pmos_lvt l=20n nfin=2
Nag2n1 q1 as1 vss vss nmos_lvt l=20n nfin=1
Nag2n2 q1 rst vss vss nmos_lvt l=20n nfin=1
Naf2n as3 q1 vss vss nmos_lvt l=20n nfin=1
Naf2p as3 q1 vdd vdd pmos_lvt l=20n nfin=1
Nat4n as1 ckb as3 vss nmos_lvt l=20n nfin=1
Nat4p as1 ckd as3 vdd pmos_lvt l=20n nfin=1

* second stage, master passes while ck is low
Nbt1n bm1 ckb q1 vss nmos_lvt l=20n nfin=1
Nbt1p bm1 ckd q1 vdd pmos_lvt l=20n nfin=1
Nbg1p1 bx1 bm1 vdd vdd pmos_lvt l=20n nfin=2
Nbg1p2 bm2 rst bx1 vdd pmos_lvt l=20n nfin=2
Nbg1n1 bm2 bm1 vss vss nmos_lvt l=20n nfin=1
Nbg1n2 bm2 rst vss vss nmos_lvt l=20n nfin=1
Nbf1n bm3 bm2 vss vss nmos_lvt l=20n nfin=1
Nbf1p bm3 bm2 vdd vdd pmos_lvt l=20n nfin=1
Nbt2n bm1 ckd bm3 vss nmos_lvt l=20n nfin=1
Nbt2p bm1 ckb bm3 vdd pmos_lvt l=20n nfin=1

* second stage, slave passes while ck is high, reset clears q at once
Nbt3n bs1 ckd bm2 vss nmos_lvt l=20n nfin=1
Nbt3p bs1 ckb bm2 vdd pmos_lvt l=20n nfin=1
Nbg2p1 bx2 bs1 vdd vdd pmos_lvt l=20n nfin=2
Nbg2p2 q2 rst bx2 vdd pmos_lvt l=20n nfin=2
Nbg2n1 q2 bs1 vss vss nmos_lvt l=20n nfin=1
Nbg2n2 q2 rst vss vss nmos_lvt l=20n nfin=1
Nbf2n bs3 q2 vss vss nmos_lvt l=20n nfin=1
Nbf2p bs3 q2 vdd vdd pmos_lvt l=20n nfin=1
Nbt4n bs1 ckb bs3 vss nmos_lvt l=20n nfin=1
Nbt4p bs1 ckd bs3 vdd pmos_lvt l=20n nfin=1

* Johnson feedback, so ck4 has 50% duty
Ni1n q2b q2 vss vss nmos_lvt l=20n nfin=1
Ni1p q2b q2 vdd vdd pmos_lvt l=20n nfin=1

* output buffer for the logic clock tree
Nb1n ob q1 vss vss nmos_lvt l=20n nfin=1
Nb1p ob q1 vdd vdd pmos_lvt l=20n nfin=1
Nb2n ck4 ob vss vss nmos_lvt l=20n nfin=4
Nb2p ck4 ob vdd vdd pmos_lvt l=20n nfin=4

* wire load
Cwckb ckb vss {cwire}
Cwckd ckd vss {cwire}
Cwam1 am1 vss {cwire}
Cwax1 ax1 vss {cwire}
Cwam2 am2 vss {cwire}
Cwam3 am3 vss {cwire}
Cwas1 as1 vss {cwire}
Cwax2 ax2 vss {cwire}
Cwas3 as3 vss {cwire}
Cwbm1 bm1 vss {cwire}
Cwbx1 bx1 vss {cwire}
Cwbm2 bm2 vss {cwire}
Cwbm3 bm3 vss {cwire}
Cwbs1 bs1 vss {cwire}
Cwbx2 bx2 vss {cwire}
Cwbs3 bs3 vss {cwire}
Cwq1 q1 vss {cwire}
Cwq2 q2 vss {cwire}
Cwq2b q2b vss {cwire}
Cwob ob vss {cwire}
Cwck4 ck4 vss {cwire}
.ends dactap_div4
