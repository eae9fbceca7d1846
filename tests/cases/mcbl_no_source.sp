* dactap MCBL element whose first stage has lost its source
.subckt dactap_mcbl in out vpb b0 b1 b2 vdd vss
Nna1 outb in vss vss nmos_lvt l=20n nfin=1
Npb1 out vpb vdd vdd pmos_lvt l=20n nfin=1
Nnb1 out outb vss vss nmos_lvt l=20n nfin=2
.ends dactap_mcbl
