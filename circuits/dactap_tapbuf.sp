* dactap phase buffer
.subckt dactap_tapbuf in out vdd vss

* first inverter, 6 fins a side in three instances
Nn1a mid in vss vss nmos_lvt l=20n nfin=2
Nn1b mid in vss vss nmos_lvt l=20n nfin=2
Nn1c mid in vss vss nmos_lvt l=20n nfin=2
Np1a mid in vdd vdd pmos_lvt l=20n nfin=2
Np1b mid in vdd vdd pmos_lvt l=20n nfin=2
Np1c mid in vdd vdd pmos_lvt l=20n nfin=2

* second inverter, 12 fins a side in four instances
* It drives the sampler gate and routing, about 13 fF, with 10 to 90% edges near 20 ps.
* Its input edge is fast, so its draws weigh less than the first inverter's.
Nn2a out mid vss vss nmos_lvt l=20n nfin=3
Nn2b out mid vss vss nmos_lvt l=20n nfin=3
Nn2c out mid vss vss nmos_lvt l=20n nfin=3
Nn2d out mid vss vss nmos_lvt l=20n nfin=3
Np2a out mid vdd vdd pmos_lvt l=20n nfin=3
Np2b out mid vdd vdd pmos_lvt l=20n nfin=3
Np2c out mid vdd vdd pmos_lvt l=20n nfin=3
Np2d out mid vdd vdd pmos_lvt l=20n nfin=3

* wire load
Cwm mid vss {cwire}
Cwo out vss {cwire}
.ends dactap_tapbuf
