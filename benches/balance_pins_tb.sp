dactap detector and pump balance at the detector's pins
* As the balance deck through the line's ends, with the detector's inputs driven straight from
* sources: the dies and the fine vctrl grid run here, and the deck through the line's ends gives
* the paths' share at a few points.

.include header.spice
.include cells.spice
.options method=trap abstol=1e-10 noopiter

* point, set by the balance bench
.param vc=0.35 vpb=0.0945 code=2 band=1 period=416.667p skew0=-5p dskew=2.5p
.param tfirst=300p tedge=20p
.include balance_pump.sp

* detector inputs
Vref refr 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Rref refr fbr 50
Vfb fbr0 0 pulse(0 {vdd} {tfirst+skew0} {tedge} {tedge} {period/2-tedge} {period+dskew})
Rfb fbr0 fb 50

.control
save vc#branch fbr fb
* four compares and the reset after the last, tfirst + 3.75 periods
tran 1p 1.8625e-09 0 2p
wrdata balance.txt i(vc) v(fbr) v(fb)
let reached = time[length(time)-1]
echo "reached = $&reached"
.endc
.end
