* dactap phase generator
.subckt dactap_phgen set rst ph vdd vss

* set input stage
Nnsi sa set vss vss nmos_lvt l=20n nfin=1
Npsi sa set vdd vdd pmos_lvt l=20n nfin=1

* set delay
Nnsd sd sa vss vss nmos_lvt l=20n nfin=2
Npsd sd sa vdd vdd pmos_lvt l=20n nfin=2

* set window
* The long device and 2 fF stretch each pulse to 25 to 70 ps over the corners, well past the output crossing.
Nnsw sw sd vss vss nmos_lvt l=40n nfin=1
Npsw sw sd vdd vdd pmos_lvt l=20n nfin=1
Csw sw vss {2f*cfac}

* set pulse, low while sd and sw are both high
Nnsp1 sp sd sn vss nmos_lvt l=20n nfin=2
Nnsp2 sn sw vss vss nmos_lvt l=20n nfin=2
Npsp1 sp sd vdd vdd pmos_lvt l=20n nfin=1
Npsp2 sp sw vdd vdd pmos_lvt l=20n nfin=1

* set driver
* Only pulse-gated devices touch ph, so the falling inputs neither load nor kick it.
Npsu ph sp vdd vdd pmos_lvt l=20n nfin=4

* reset input stage
Nnri ra rst vss vss nmos_lvt l=20n nfin=1
Npri ra rst vdd vdd pmos_lvt l=20n nfin=1

* reset window
Nnrw rw ra vss vss nmos_lvt l=20n nfin=1
Nprw rw ra vdd vdd pmos_lvt l=40n nfin=1
Crw rw vss {2f*cfac}

* reset pulse, high while ra and rw are both low
* Single-fin series devices slow this stage by one inverter delay to match the extra stage of the set path.
Nprp1 rn rw vdd vdd pmos_lvt l=20n nfin=1
Nprp2 rp ra rn vdd pmos_lvt l=20n nfin=1
Nnrp1 rp ra vss vss nmos_lvt l=20n nfin=1
Nnrp2 rp rw vss vss nmos_lvt l=20n nfin=1

* reset driver
Nnrd ph rp vss vss nmos_lvt l=20n nfin=3

* keeper
* Long devices keep the fight with each driver short.
Nnk1 kb ph vss vss nmos_lvt l=20n nfin=1
Npk1 kb ph vdd vdd pmos_lvt l=20n nfin=1
Nnk2 ph kb vss vss nmos_lvt l=80n nfin=1
Npk2 ph kb vdd vdd pmos_lvt l=80n nfin=1

* wire load
Cwsa sa vss {cwire}
Cwsd sd vss {cwire}
Cwsw sw vss {cwire}
Cwsp sp vss {cwire}
Cwsn sn vss {cwire}
Cwra ra vss {cwire}
Cwrw rw vss {cwire}
Cwrp rp vss {cwire}
Cwrn rn vss {cwire}
Cwkb kb vss {cwire}
Cwph ph vss {cwire}
.ends dactap_phgen
