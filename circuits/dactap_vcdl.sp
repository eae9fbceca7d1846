* dactap delay line with phase outputs
.subckt dactap_vcdl lin ref vpb b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb fbr vdd vss

* dummy element, gives element 1 an MCBL edge
Xdl lin t0 vpb b0 b1 b2 vdd vss dactap_mcbl

* sixteen elements, a tap at every second one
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

* dummy load after element 16
* The phase detector takes its feedback from this dummy's output and its reference from the
* reference dummy's load, so t16 and refd carry no detector input: with the detector on t16,
* element 16 drove one more load than the elements before it and the wrap spacing read
* -0.93 ps with no mismatch at tt (mismatch bench).
Xdo t16 fb vpb b0 b1 b2 vdd vss dactap_mcbl

* reference path, an identical element with the same load
Xdr ref refd vpb b0 b1 b2 vdd vss dactap_mcbl
Xdro refd fbr vpb b0 b1 b2 vdd vss dactap_mcbl

* phase k set by tap 2k+2 and reset by the rising edge eight elements later
Xg0 t2 t10 pg0 vdd vss dactap_phgen
Xg1 t4 t12 pg1 vdd vss dactap_phgen
Xg2 t6 t14 pg2 vdd vss dactap_phgen
Xg3 t8 t16 pg3 vdd vss dactap_phgen
Xg4 t10 t2 pg4 vdd vss dactap_phgen
Xg5 t12 t4 pg5 vdd vss dactap_phgen
Xg6 t14 t6 pg6 vdd vss dactap_phgen
Xg7 t16 t8 pg7 vdd vss dactap_phgen

* phase generator loads on t0 and refd
* tap 0 and the reference dummy's output carry a set and a reset input as every phase tap does,
* so element 1 and the reference path see the loads of the line and the wrap spacing holds T/8.
Xgd0 t0 refd pgd0 vdd vss dactap_phgen
Xgd1 refd t0 pgd1 vdd vss dactap_phgen

* phase buffers
Xb0 pg0 ph0 vdd vss dactap_tapbuf
Xb1 pg1 ph1 vdd vss dactap_tapbuf
Xb2 pg2 ph2 vdd vss dactap_tapbuf
Xb3 pg3 ph3 vdd vss dactap_tapbuf
Xb4 pg4 ph4 vdd vss dactap_tapbuf
Xb5 pg5 ph5 vdd vss dactap_tapbuf
Xb6 pg6 ph6 vdd vss dactap_tapbuf
Xb7 pg7 ph7 vdd vss dactap_tapbuf

.ends dactap_vcdl
