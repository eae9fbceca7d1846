* dactap phase buffer
.subckt dactap_tapbuf in out vdd vss

* first inverter, small to keep the phgen load light
Nn1 mid in vss vss nmos_lvt l=20n nfin=3
Np1 mid in vdd vdd pmos_lvt l=20n nfin=3

* second inverter, drives the sampler gate and routing, about 13 fF with 10 to 90% edges near 20 ps
Nn2 out mid vss vss nmos_lvt l=20n nfin=12
Np2 out mid vdd vdd pmos_lvt l=20n nfin=12

* wire load
Cwm mid vss {cwire}
Cwo out vss {cwire}
.ends dactap_tapbuf
