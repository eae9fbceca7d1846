* dactap phase generator
.subckt dactap_phgen set rst ph vdd vss

* set input stage, eight one-fin nmos and two one-fin pmos
* The input crosses its threshold on the tap's slow ramp, where the nmos draws set most of the
* edge's spread, so the nmos is split in eight. The MCBL dummy matches the load.
Nnsi1 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi2 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi3 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi4 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi5 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi6 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi7 sa set vss vss nmos_lvt l=20n nfin=1
Nnsi8 sa set vss vss nmos_lvt l=20n nfin=1
Npsi1 sa set vdd vdd pmos_lvt l=20n nfin=1
Npsi2 sa set vdd vdd pmos_lvt l=20n nfin=1

* set delay, edge-setting pull-up in four instances
Nnsd sd sa vss vss nmos_lvt l=20n nfin=2
Npsd1 sd sa vdd vdd pmos_lvt l=20n nfin=2
Npsd2 sd sa vdd vdd pmos_lvt l=20n nfin=2
Npsd3 sd sa vdd vdd pmos_lvt l=20n nfin=2
Npsd4 sd sa vdd vdd pmos_lvt l=20n nfin=2

* set window
* The long device and 2 fF stretch each pulse to 25 to 70 ps over the corners, well past the output crossing.
Nnsw sw sd vss vss nmos_lvt l=40n nfin=1
Npsw sw sd vdd vdd pmos_lvt l=20n nfin=1
Csw sw vss {2f*cfac}

* set pulse, low while sd and sw are both high
* The window device is already on when the edge arrives, so one instance of 4 fins serves.
Nnsa1 sp sd sn vss nmos_lvt l=20n nfin=1
Nnsa2 sp sd sn vss nmos_lvt l=20n nfin=1
Nnsa3 sp sd sn vss nmos_lvt l=20n nfin=1
Nnsa4 sp sd sn vss nmos_lvt l=20n nfin=1
Nnsb sn sw vss vss nmos_lvt l=20n nfin=4
Npsa sp sd vdd vdd pmos_lvt l=20n nfin=1
Npsb sp sw vdd vdd pmos_lvt l=20n nfin=1

* set driver, 8 fins in four instances
* Only pulse-gated devices touch ph, so the falling inputs neither load nor kick it.
Npsu1 ph sp vdd vdd pmos_lvt l=20n nfin=2
Npsu2 ph sp vdd vdd pmos_lvt l=20n nfin=2
Npsu3 ph sp vdd vdd pmos_lvt l=20n nfin=2
Npsu4 ph sp vdd vdd pmos_lvt l=20n nfin=2

* reset input stage, equal to the set input stage
Nnri1 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri2 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri3 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri4 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri5 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri6 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri7 ra rst vss vss nmos_lvt l=20n nfin=1
Nnri8 ra rst vss vss nmos_lvt l=20n nfin=1
Npri1 ra rst vdd vdd pmos_lvt l=20n nfin=1
Npri2 ra rst vdd vdd pmos_lvt l=20n nfin=1

* reset window
Nnrw rw ra vss vss nmos_lvt l=20n nfin=1
Nprw rw ra vdd vdd pmos_lvt l=40n nfin=1
Crw rw vss {2f*cfac}

* reset pulse, high while ra and rw are both low, window device single as on the set side
Npra rn rw vdd vdd pmos_lvt l=20n nfin=4
Nprb1 rp ra rn vdd pmos_lvt l=20n nfin=1
Nprb2 rp ra rn vdd pmos_lvt l=20n nfin=1
Nprb3 rp ra rn vdd pmos_lvt l=20n nfin=1
Nprb4 rp ra rn vdd pmos_lvt l=20n nfin=1
Nnra rp ra vss vss nmos_lvt l=20n nfin=1
Nnrb rp rw vss vss nmos_lvt l=20n nfin=1

* dummy inverter on rp, makes up the set path's extra stage
* A gate load tracks the set path's inverter over the corners. A capacitor here scaled with cfac
* and left reset 1.9 ps late at ss.
Nnrx rx rp vss vss nmos_lvt l=20n nfin=4
Nprx rx rp vdd vdd pmos_lvt l=20n nfin=5

* reset driver, 8 fins in four instances
Nnrd1 ph rp vss vss nmos_lvt l=20n nfin=2
Nnrd2 ph rp vss vss nmos_lvt l=20n nfin=2
Nnrd3 ph rp vss vss nmos_lvt l=20n nfin=2
Nnrd4 ph rp vss vss nmos_lvt l=20n nfin=2

* keeper
* Long devices keep the fight with each driver short.
Nnki kb ph vss vss nmos_lvt l=20n nfin=1
Npki kb ph vdd vdd pmos_lvt l=20n nfin=1
Nnkf ph kb vss vss nmos_lvt l=80n nfin=1
Npkf ph kb vdd vdd pmos_lvt l=80n nfin=1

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
Cwrx rx vss {cwire}
Cwph ph vss {cwire}
.ends dactap_phgen
