* dactap beta multiplier bias
.subckt dactap_bias en vbn vdd vss

* enable inverter
Npi enb en vdd vdd pmos_lvt l=20n nfin=2
Nni enb en vss vss nmos_lvt l=20n nfin=2

* reference device
Nref vbn vbn vss vss nmos_lvt l=40n nfin=2

* degenerated side, eight times the reference
* A ratio of 8 rather than 4 lowers the loop gain, so vbn settles faster on its decoupling capacitor.
* Four units average their threshold draws.
Nbeta1 vpg vbn nr vss nmos_lvt l=40n nfin=4
Nbeta2 vpg vbn nr vss nmos_lvt l=40n nfin=4
Nbeta3 vpg vbn nr vss nmos_lvt l=40n nfin=4
Nbeta4 vpg vbn nr vss nmos_lvt l=40n nfin=4
* 10k sets 10 uA at tt
Rbeta nr vss {10k*rfac}

* pmos mirror
Npref vbn vpg vdd vdd pmos_lvt l=40n nfin=2
Npdio vpg vpg vdd vdd pmos_lvt l=40n nfin=2

* disable clamps
Nnoff vbn enb vss vss nmos_lvt l=20n nfin=2
Npoff vpg en vdd vdd pmos_lvt l=20n nfin=2

* start-up detector, x = en and not vbn
* The long single-fin pmos puts the trip at 0.26 to 0.30 V, about 50 mV below the running vbn at ff
* and more at tt and ss, and limits the standing current of the detector to about 1 uA.
* The long device sits at vdd, so that the node between the two stays defined when disabled.
Npxb xp vbn vdd vdd pmos_lvt l=100n nfin=1
Npxa x enb xp vdd pmos_lvt l=20n nfin=1
Nnx x vbn vss vss nmos_lvt l=40n nfin=2
Nnxoff x enb vss vss nmos_lvt l=20n nfin=1

* start-up kick
Nst vpg x vss vss nmos_lvt l=20n nfin=2

* decoupling
* 120 fF holds a 1 fF full-swing kick to about 5 mV and still settles within 13 ns at ss.
Cdec vbn vss {120f*cfac}

* wire load
Cwenb enb vss {cwire}
Cwvbn vbn vss {cwire}
Cwvpg vpg vss {cwire}
Cwnr nr vss {cwire}
Cwx x vss {cwire}
Cwxp xp vss {cwire}
.ends dactap_bias
