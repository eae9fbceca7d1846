* sub-ADC sampler model
* A bench load, not part of the IP: 32 fins of sampling switch with its source
* at mid-supply through 50 ohm, a 20 fF hold capacitor and 10 fF of routing.
.subckt dactap_sampler g vdd vss
Vmid mid vss {vdd/2}
Rsrc mid s 50
Chold d vss {20f*cfac}
Croute g vss {10f*cfac}
Ns1 d g s vss nmos_lvt l=20n nfin=4
Ns2 d g s vss nmos_lvt l=20n nfin=4
Ns3 d g s vss nmos_lvt l=20n nfin=4
Ns4 d g s vss nmos_lvt l=20n nfin=4
Ns5 d g s vss nmos_lvt l=20n nfin=4
Ns6 d g s vss nmos_lvt l=20n nfin=4
Ns7 d g s vss nmos_lvt l=20n nfin=4
Ns8 d g s vss nmos_lvt l=20n nfin=4
.ends dactap_sampler
