dactap inbuf testbench
.include header.spice
.include cells.spice

.param t24={1/2.4g} t16={1/1.6g} tedge=25p tdelay=100p
.param tenable=20p

* supply each block and the loads apart
Vdd24 vdd24 0 {vdd}
Vdd16 vdd16 0 {vdd}
Vload vload 0 {vdd}
Vpb vpb 0 0.12

* drive 50% clocks through 75 ohm
Vck24 cks24 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {t24/2-tedge} {t24})
Rck24 cks24 ck24 75
Vck16 cks16 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {t16/2-tedge} {t16})
Rck16 cks16 ck16 75

* toggle the enables in the middle of a low phase of ck
Venr24 ensr24 0 pwl(0 0 {tdelay+2.75*t24} 0 {tdelay+2.75*t24+tenable} {vdd}
+ {tdelay+11.75*t24} {vdd} {tdelay+11.75*t24+tenable} 0)
Renr24 ensr24 enr24 200
Venl24 ensl24 0 pwl(0 0 {tdelay+5.75*t24} 0 {tdelay+5.75*t24+tenable} {vdd})
Renl24 ensl24 enl24 200
Venr16 ensr16 0 pwl(0 0 {tdelay+2.75*t16} 0 {tdelay+2.75*t16+tenable} {vdd}
+ {tdelay+11.75*t16} {vdd} {tdelay+11.75*t16+tenable} 0)
Renr16 ensr16 enr16 200
Venl16 ensl16 0 pwl(0 0 {tdelay+5.75*t16} 0 {tdelay+5.75*t16+tenable} {vdd})
Renl16 ensl16 enl16 200

* place one block at each frequency
X24 ck24 enl24 enr24 lin24 ref24 vdd24 0 dactap_inbuf
X16 ck16 enl16 enr16 lin16 ref16 vdd16 0 dactap_inbuf

* load each output with two MCBL elements in band 0
* The line's elements are doubled, so each output drives two element inputs (32 nmos fins).
Xml24a lin24 mlo24a vpb 0 0 0 vload 0 dactap_mcbl
Xml24b lin24 mlo24b vpb 0 0 0 vload 0 dactap_mcbl
Xmr24a ref24 mro24a vpb 0 0 0 vload 0 dactap_mcbl
Xmr24b ref24 mro24b vpb 0 0 0 vload 0 dactap_mcbl
Xml16a lin16 mlo16a vpb 0 0 0 vload 0 dactap_mcbl
Xml16b lin16 mlo16b vpb 0 0 0 vload 0 dactap_mcbl
Xmr16a ref16 mro16a vpb 0 0 0 vload 0 dactap_mcbl
Xmr16b ref16 mro16b vpb 0 0 0 vload 0 dactap_mcbl
Cml24a mlo24a 0 {6f*cfac}
Cml24b mlo24b 0 {6f*cfac}
Cmr24a mro24a 0 {6f*cfac}
Cmr24b mro24b 0 {6f*cfac}
Cml16a mlo16a 0 {6f*cfac}
Cml16b mlo16b 0 {6f*cfac}
Cmr16a mro16a 0 {6f*cfac}
Cmr16b mro16b 0 {6f*cfac}

.options method=trap

.control
set tstop = 8.9n
echo "inbuf_tb: running the transient to $tstop"
tran 0.5p $tstop 0 1p

* check that the run reached its stop time
let tend = time[length(time)-1]
if tend lt 8.89n
  echo "inbuf_tb: error, run stopped at $&tend"
  quit 1
end

let vsupply = v(vdd24)[0]
let vhalf = vsupply/2
let vlow = 0.1*vsupply
let vhigh = 0.9*vsupply
let t24 = 1/2.4g
let t16 = 1/1.6g

* measure edges of cycle 8 at 2.4 GHz
let tw = 100p + 7.75*t24
meas tran ck24r when v(ck24)=$&vhalf rise=1 td=$&tw
meas tran ck24f when v(ck24)=$&vhalf fall=1 td=$&tw
meas tran lin24r when v(lin24)=$&vhalf rise=1 td=$&tw
meas tran lin24f when v(lin24)=$&vhalf fall=1 td=$&tw
meas tran ref24r when v(ref24)=$&vhalf rise=1 td=$&tw
meas tran ref24f when v(ref24)=$&vhalf fall=1 td=$&tw
meas tran lin24rise trig v(lin24) val=$&vlow rise=1 td=$&tw targ v(lin24) val=$&vhigh rise=1 td=$&tw
meas tran lin24fall trig v(lin24) val=$&vhigh fall=1 td=$&tw targ v(lin24) val=$&vlow fall=1 td=$&tw
meas tran ref24rise trig v(ref24) val=$&vlow rise=1 td=$&tw targ v(ref24) val=$&vhigh rise=1 td=$&tw
meas tran ref24fall trig v(ref24) val=$&vhigh fall=1 td=$&tw targ v(ref24) val=$&vlow fall=1 td=$&tw

* measure edges of cycle 8 at 1.6 GHz
let tw = 100p + 7.75*t16
meas tran ck16r when v(ck16)=$&vhalf rise=1 td=$&tw
meas tran ck16f when v(ck16)=$&vhalf fall=1 td=$&tw
meas tran lin16r when v(lin16)=$&vhalf rise=1 td=$&tw
meas tran lin16f when v(lin16)=$&vhalf fall=1 td=$&tw
meas tran ref16r when v(ref16)=$&vhalf rise=1 td=$&tw

* measure outputs while their enable is low
let ta = 100p + 6*t24
let tb = 100p + 3*t24
let tc = 100p + 11.9*t24
meas tran lin24off max v(lin24) from=0 to=$&ta
meas tran ref24off1 max v(ref24) from=0 to=$&tb
meas tran ref24off2 max v(ref24) from=$&tc to=$tstop
let ta = 100p + 6*t16
let tb = 100p + 3*t16
let tc = 100p + 11.9*t16
meas tran lin16off max v(lin16) from=0 to=$&ta
meas tran ref16off1 max v(ref16) from=0 to=$&tb
meas tran ref16off2 max v(ref16) from=$&tc to=$tstop

* measure supply current over four whole cycles with both paths running
let ta = 100p + 7*t24
let tb = 100p + 11*t24
meas tran i24 avg i(vdd24) from=$&ta to=$&tb
let ta = 100p + 7*t16
let tb = 100p + 11*t16
meas tran i16 avg i(vdd16) from=$&ta to=$&tb

* report the figures
echo "inbuf_tb: measurements done"
let delay_lin_ps = (lin24r - ck24r)*1e12
let delay_ref_ps = (ref24r - ck24r)*1e12
let skew_ps = delay_lin_ps - delay_ref_ps
let rise_ps = max(lin24rise, ref24rise)*1e12
let fall_ps = max(lin24fall, ref24fall)*1e12
let duty_ck_pct = 100*(ck24f - ck24r)/t24
let duty_lin_pct = 100*(lin24f - lin24r)/t24
let offmax = max(max(max(lin24off, ref24off1), ref24off2), max(max(lin16off, ref16off1), ref16off2))
let off_ok = offmax lt vlow
let off_max_mv = offmax*1e3
let power_uw = -i24*vsupply*1e6
let delay_lin_1g6_ps = (lin16r - ck16r)*1e12
let delay_ref_1g6_ps = (ref16r - ck16r)*1e12
let skew_1g6_ps = delay_lin_1g6_ps - delay_ref_1g6_ps
let duty_ck_1g6_pct = 100*(ck16f - ck16r)/t16
let duty_lin_1g6_pct = 100*(lin16f - lin16r)/t16
let power_1g6_uw = -i16*vsupply*1e6
print delay_lin_ps delay_ref_ps skew_ps rise_ps fall_ps
print duty_ck_pct duty_lin_pct off_ok off_max_mv power_uw
print delay_lin_1g6_ps delay_ref_1g6_ps skew_1g6_ps duty_ck_1g6_pct duty_lin_1g6_pct power_1g6_uw
.endc
.end
