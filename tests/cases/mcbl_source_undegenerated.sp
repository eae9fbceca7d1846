* dactap MCBL element with a first-stage source unit tied straight to vdd
.subckt dactap_mcbl in out vpb b0 b1 b2 vdd vss
Rsa1 vdd sa1 {6k*rfac}
Npa1 outb vpb sa1 vdd pmos_lvt l=20n nfin=2
Npa2 outb vpb vdd vdd pmos_lvt l=20n nfin=2
Nna1 outb in vss vss nmos_lvt l=20n nfin=1
Npb1 out vpb vdd vdd pmos_lvt l=20n nfin=1
Nnb1 out outb vss vss nmos_lvt l=20n nfin=2
.ends dactap_mcbl
