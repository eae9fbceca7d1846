dactap detector and pump balance through the line's ends
* vctrl is held while the detector compares the reference dummy's load against element 16's
* dummy. Tap 15 runs dskew slower a period than the reference, so each compare after the first
* meets a skew dskew larger than the one before, and the run walks across the balance.

.include header.spice
.include cells.spice
.options method=trap abstol=1e-10 noopiter

* point, set by the balance bench
.param vc=0.35 vpb=0.0945 code=2 band=1 period=416.667p skew0=-5p dskew=2.5p
.param tfirst=300p tedge=20p
.include balance_pump.sp

* reference into the reference dummy and its load, with tap 0 beside it
Vref refr 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Rref refr ref 50
Vt0 t0r 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Rt0 t0r t0 50
Xdr ref refd vpb b0 b1 b2 vdd 0 dactap_mcbl
Xdro refd fbr vpb b0 b1 b2 vdd 0 dactap_mcbl

* tap 15 into element 16 and its dummy, with tap 8 half a period away
Vt15 t15r 0 pulse(0 {vdd} {tfirst+skew0} {tedge} {tedge} {period/2-tedge} {period+dskew})
Rt15 t15r t15 50
Vt8 t8r 0 pulse({vdd} 0 {tfirst+skew0} {tedge} {tedge} {period/2-tedge} {period+dskew})
Rt8 t8r t8 50
Xe16 t15 t16 vpb b0 b1 b2 vdd 0 dactap_mcbl
Xdo t16 fb vpb b0 b1 b2 vdd 0 dactap_mcbl

* phase generators on t16 and refd, as in the line
Xg3 t8 t16 pg3 vdd 0 dactap_phgen
Xg7 t16 t8 pg7 vdd 0 dactap_phgen
Xgd0 t0 refd pgd0 vdd 0 dactap_phgen
Xgd1 refd t0 pgd1 vdd 0 dactap_phgen

.control
save vc#branch refd t16 fbr fb
* four compares and the reset after the last, tfirst + 3.75 periods
tran 1p 1.8625e-09 0 2p
wrdata balance.txt i(vc) v(refd) v(t16) v(fbr) v(fb)
let reached = time[length(time)-1]
echo "reached = $&reached"
.endc
.end
