dactap tapbuf testbench
.include header.spice
.include cells.spice
.options method=trap

.include sampler.sp

Vdd vdd 0 {vdd}
Vin inr 0 pulse(0 {vdd} 50p 25p 25p 183.3p 416.7p)
Rin inr in 200
Xdut in out vdd 0 dactap_tapbuf
Xs out vdd 0 dactap_sampler

.control
tran 0.5p 3n
* take crossings relative to the corner's supply
let vhalf = v(vdd)[0] / 2
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
meas tran tin when v(in)=$&vhalf rise=3
meas tran tout when v(out)=$&vhalf rise=3
meas tran tinf when v(in)=$&vhalf fall=3
meas tran toutf when v(out)=$&vhalf fall=3
meas tran r10 when v(out)=$&vlow rise=3
meas tran r90 when v(out)=$&vhigh rise=3
meas tran f90 when v(out)=$&vhigh fall=3
meas tran f10 when v(out)=$&vlow fall=3
meas tran iavg avg i(vdd) from=1.25n to=2.917n
let delay_rise_ps = (tout - tin)*1e12
let delay_fall_ps = (toutf - tinf)*1e12
let rise_ps = (r90 - r10)*1e12
let fall_ps = (f10 - f90)*1e12
let power_uw = -iavg*v(vdd)[0]*1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_uw = $&power_uw"
.endc
.end
