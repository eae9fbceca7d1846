* behavioural phase buffer
.subckt dactap_tapbuf in out vdd vss
Bo oi vss v = v(vdd)*bhv_hi(v(in))
Ro oi out 100
.ends dactap_tapbuf
