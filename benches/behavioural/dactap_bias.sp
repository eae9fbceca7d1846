* behavioural bias
.subckt dactap_bias en vbn vdd vss
Bref vdd vbn i = {10u}*bhv_hi(v(en))
Nd vbn vbn vss vss nmos_lvt l=40n nfin=2
Rleak vbn vss 10meg
.ends dactap_bias
