* three elements on vpb, one on another bias
.subckt dactap_vcdl lin ref vpb b0 b1 b2 fb vdd vss
Xdl lin t0 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe1 t0 t1 vpb b0 b1 b2
+ vdd vss dactap_mcbl
Xe2 t1 fb vpb b0 b1 b2 vdd vss dactap_mcbl
Xdr ref refd vpx b0 b1 b2 vdd vss dactap_mcbl
Xg t1 fb ph vdd vss dactap_phgen
.ends dactap_vcdl
