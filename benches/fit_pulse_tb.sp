dactap detector and pump charge per compare, pump fit
* As the balance deck at the detector's pins, with the line's input following an edge table that
* the fit writes beside this deck (pulse_fb.txt: time and volts a line), so that one run holds a
* train of equal compares and then the stepped compares.

.include header.spice
.include cells.spice
.options method=trap abstol=1e-10 noopiter

* point, set by the fit
.param vc=0.35 vpb=0.0945 code=2 band=1 period=416.667p
.param tfirst=300p tedge=20p
.include balance_pump.sp

* detector inputs
Vref refr 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {period/2-tedge} {period})
Rref refr fbr 50
.model fbwave filesource (file="pulse_fb.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
Afb %vd([fbr0 0]) fbwave
Rfb fbr0 fb 50

.control
save vc#branch fbr fb
* the compares and the reset after the last, set by the fit
tran 1p 3.2792e-09 0 2p
wrdata pulse.txt i(vc) v(fbr) v(fb)
let reached = time[length(time)-1]
echo "reached = $&reached"
.endc
.end
