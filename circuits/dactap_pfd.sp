* dactap phase detector
.subckt dactap_pfd ref fb clr up upb dn dnb vdd vss

* reference flip-flop
Nupa ua rst vdd vdd pmos_lvt l=20n nfin=2
Nupb ux ref ua vdd pmos_lvt l=20n nfin=2
Nuna ux rst vss vss nmos_lvt l=20n nfin=3
Nupc uy ux vdd vdd pmos_lvt l=20n nfin=3
Nunb uy ux us vss nmos_lvt l=20n nfin=2
Nunc us ref vss vss nmos_lvt l=20n nfin=2

* hold uy high between edges
* The keeper holds uy at the rail while ref rests low, as during a flush. Without it, leakage
* pulls uy about 80 mV down at ss and 125 C. It is weak (l=40n, one fin) so that the ref stack wins.
Nupk uy uz vdd vdd pmos_lvt l=40n nfin=1

* hold uy low once set
* A weak pull-down keeper makes the set state static too, so the operating point is defined
* with the clocks stopped. The l=20n pull-up of the reset path overrides it.
Nunk uy uz vss vss nmos_lvt l=40n nfin=1

* up and upb
* upb passes two inverters and up a transmission gate and one inverter, so both see two stages.
* The gate's pmos has twice the fins of its nmos to align the rising and falling crossings.
Nupd uz uy vdd vdd pmos_lvt l=20n nfin=2
Nund uz uy vss vss nmos_lvt l=20n nfin=2
Nunt ut vdd uy vss nmos_lvt l=20n nfin=1
Nupt ut vss uy vdd pmos_lvt l=20n nfin=2
Nupe upb uz vdd vdd pmos_lvt l=20n nfin=3
Nune upb uz vss vss nmos_lvt l=20n nfin=3
Nupf up ut vdd vdd pmos_lvt l=20n nfin=3
Nunf up ut vss vss nmos_lvt l=20n nfin=3

* feedback flip-flop
Ndpa da rst vdd vdd pmos_lvt l=20n nfin=2
Ndpb dx fb da vdd pmos_lvt l=20n nfin=2
Ndna dx rst vss vss nmos_lvt l=20n nfin=3
Ndpc dy dx vdd vdd pmos_lvt l=20n nfin=3
Ndnb dy dx ds vss nmos_lvt l=20n nfin=2
Ndnc ds fb vss vss nmos_lvt l=20n nfin=2

* hold dy high between edges
Ndpk dy dz vdd vdd pmos_lvt l=40n nfin=1
Ndnk dy dz vss vss nmos_lvt l=40n nfin=1

* dn and dnb
Ndpd dz dy vdd vdd pmos_lvt l=20n nfin=2
Ndnd dz dy vss vss nmos_lvt l=20n nfin=2
Ndnt dt vdd dy vss nmos_lvt l=20n nfin=1
Ndpt dt vss dy vdd pmos_lvt l=20n nfin=2
Ndpe dnb dz vdd vdd pmos_lvt l=20n nfin=3
Ndne dnb dz vss vss nmos_lvt l=20n nfin=3
Ndpf dn dt vdd vdd pmos_lvt l=20n nfin=3
Ndnf dn dt vss vss nmos_lvt l=20n nfin=3

* reset when both are set
* Three fins on the rn stack, the rst pull-up and the ux, dx, uy, dy drivers set the pulse to
* about 25 ps at tt. The loop closes through up and dn, so both reach full swing first.
Nrpa rn up vdd vdd pmos_lvt l=20n nfin=2
Nrpb rn dn vdd vdd pmos_lvt l=20n nfin=2
Nrna rn up rm vss nmos_lvt l=20n nfin=3
Nrnb rm dn vss vss nmos_lvt l=20n nfin=3

* merge clear into reset
Ncpa cb clr vdd vdd pmos_lvt l=20n nfin=2
Ncna cb clr vss vss nmos_lvt l=20n nfin=2
Nrpc rst rn vdd vdd pmos_lvt l=20n nfin=3
Nrpd rst cb vdd vdd pmos_lvt l=20n nfin=2
Nrnc rst rn rk vss nmos_lvt l=20n nfin=2
Nrnd rk cb vss vss nmos_lvt l=20n nfin=2

* wire load
Cwua ua vss {cwire}
Cwux ux vss {cwire}
Cwuy uy vss {cwire}
Cwus us vss {cwire}
Cwuz uz vss {cwire}
Cwut ut vss {cwire}
Cwup up vss {cwire}
Cwub upb vss {cwire}
Cwda da vss {cwire}
Cwdx dx vss {cwire}
Cwdy dy vss {cwire}
Cwds ds vss {cwire}
Cwdz dz vss {cwire}
Cwdt dt vss {cwire}
Cwdn dn vss {cwire}
Cwdb dnb vss {cwire}
Cwrn rn vss {cwire}
Cwrm rm vss {cwire}
Cwcb cb vss {cwire}
Cwrs rst vss {cwire}
Cwrk rk vss {cwire}
.ends dactap_pfd
