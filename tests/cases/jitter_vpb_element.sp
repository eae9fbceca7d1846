* element with its sources on vpb
.subckt dactap_mcbl in out vpb b0 b1 b2 vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=1
Np1 out vpb vdd vdd pmos_lvt l=20n nfin=1
.ends dactap_mcbl
