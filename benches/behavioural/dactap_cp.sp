* behavioural charge pump
.subckt dactap_cp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd vss
Bup vdd vctrl i = 40u*(1 + bhv_hi(v(i0)) + 2*bhv_hi(v(i1)))*bhv_hi(v(up))*bhv_hi(v(en))
Bdn vctrl vss i = 40u*(1 + bhv_hi(v(i0)) + 2*bhv_hi(v(i1)))*bhv_hi(v(dn))*bhv_hi(v(en))
Bpull vctrl vss i = ((v(vctrl) - 0.5*v(vdd))*bhv_hi(v(park)) + (v(vctrl) - 0.786*v(vdd))*bhv_hi(v(fast)) + (v(vctrl) - 0.214*v(vdd))*bhv_hi(v(slow)))/10k
.ends dactap_cp
