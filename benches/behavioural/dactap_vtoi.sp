* behavioural V-to-I
.subckt dactap_vtoi vctrl vbn vpb vdd vss
* straight line through the MCBL source's measured points, 0.19 V at the slow end and 0.07 V at the fast end
Bvpb vpbi vss v = max(0, min(0.4, 0.19 - 0.3*(v(vctrl) - 0.15)))
Rout vpbi vpb 200
.ends dactap_vtoi
