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
meas tran tin when v(in)=0.35 rise=3
meas tran tout when v(out)=0.35 rise=3
meas tran tinf when v(in)=0.35 fall=3
meas tran toutf when v(out)=0.35 fall=3
meas tran r10 when v(out)=0.07 rise=3
meas tran r90 when v(out)=0.63 rise=3
meas tran iavg avg i(vdd) from=1.25n to=2.917n
let delay_rise_ps = (tout - tin)*1e12
let delay_fall_ps = (toutf - tinf)*1e12
let rise_ps = (r90 - r10)*1e12
let power_uw = -iavg*v(vdd)[0]*1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "power_uw = $&power_uw"
.endc
.end
