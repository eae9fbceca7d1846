* line whose reference load is missing
.subckt dactap_vcdl lin ref vpb b0 b1 b2 fb fbr vdd vss
Xdl lin t0 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe1 t0 t1 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe2 t1 t2 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe3 t2 t3 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe4 t3 t4 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe5 t4 t5 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe6 t5 t6 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe7 t6 t7 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe8 t7 t8 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe9 t8 t9 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe10 t9 t10 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe11 t10 t11 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe12 t11 t12 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe13 t12 t13 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe14 t13 t14 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe15 t14 t15 vpb b0 b1 b2 vdd vss dactap_mcbl
Xe16 t15 t16 vpb b0 b1 b2 vdd vss dactap_mcbl
Xdo t16 fb vpb b0 b1 b2 vdd vss dactap_mcbl
Xdr ref refd vpb b0 b1 b2 vdd vss dactap_mcbl
.ends dactap_vcdl

.subckt dactap_core lin ref vpb b0 b1 b2 clr up upb dn dnb vdd vss
Xline lin ref vpb b0 b1 b2 fb fbr vdd vss dactap_vcdl
Xpfd fbr fb clr up upb dn dnb vdd vss dactap_pfd
.ends dactap_core
