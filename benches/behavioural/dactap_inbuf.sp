* behavioural input receiver
.subckt dactap_inbuf ck en_line en_ref lin ref vdd vss
Bl li vss v = v(vdd)*bhv_hi(v(ck))*bhv_hi(v(en_line))
Br ri vss v = v(vdd)*bhv_hi(v(ck))*bhv_hi(v(en_ref))
Rl li lin 200
Rr ri ref 200
.ends dactap_inbuf
