dactap V-to-I stage testbench
.include header.spice
.include cells.spice

* supply the stage on its own source to read its power
Vsup vdds 0 {vdd} ac 0
Vline vddl 0 {vdd} ac 0

* stand in for dactap_bias
Ibias vddl vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=2

* drive vctrl, with a 50 mV step for the settling run
Vctl vc0 0 dc 0.35 ac 0
Vstep vc vc0 pwl(0 0 3.5n 0 3.515n 0.05)
Rctl vc vctrl 200

Xdut vctrl vbn vpb vdds 0 dactap_vtoi

* clock the band-1 chain at 2.4 GHz
Vclk ck 0 pulse(0 {vdd} 50p 17p 17p 191.3p 416.7p)
Rclk ck in1 150
Xe1 in1 o1 vpb vddl 0 0 vddl 0 dactap_mcbl
Xe2 o1 o2 vpb vddl 0 0 vddl 0 dactap_mcbl
Xe3 o2 o3 vpb vddl 0 0 vddl 0 dactap_mcbl

* load o3 with the next element input
Nnx1 0 o3 0 0 nmos_lvt l=20n nfin=8
Nnx2 0 o3 0 0 nmos_lvt l=20n nfin=8
Cnx o3 0 {cwire}

* load vpb with the other 348 units of the doubled line
Vlump dlump 0 0.3
Rlump vddl slump {17.24*rfac}
Nlump dlump vpb slump vddl pmos_lvt l=20n nfin=696

* read the element current on one 5-unit source
Vprobe dprobe 0 0.25
Rp1 vddl sp1 {6k*rfac}
Rp2 vddl sp2 {6k*rfac}
Rp3 vddl sp3 {6k*rfac}
Rp4 vddl sp4 {6k*rfac}
Rp5 vddl sp5 {6k*rfac}
Np1 dprobe vpb sp1 vddl pmos_lvt l=20n nfin=2
Np2 dprobe vpb sp2 vddl pmos_lvt l=20n nfin=2
Np3 dprobe vpb sp3 vddl pmos_lvt l=20n nfin=2
Np4 dprobe vpb sp4 vddl pmos_lvt l=20n nfin=2
Np5 dprobe vpb sp5 vddl pmos_lvt l=20n nfin=2

.options method=trap
.control
set pmax = 0

* sweep vctrl over the control range
foreach point 15 25 35 45 55
  let vnow = $point / 100
  echo "vtoi: running vctrl = $&vnow V"
  alter Vctl dc = $&vnow
  tran 0.5p 3.2n 0 1p
  let tlast = time[length(time) - 1]
  echo "vtoi: reached $&tlast s"
  let supply = mean(v(vdds))
  let half = 0.5 * supply
  meas tran ielem avg i(Vprobe) from=2.37n to=3.2n
  meas tran isup avg i(Vsup) from=2.37n to=3.2n
  meas tran drise trig v(o1) val=$&half rise=5 targ v(o2) val=$&half rise=5
  meas tran dfall trig v(o1) val=$&half fall=5 targ v(o2) val=$&half fall=5
  let ielem_ua = ielem * 1e6
  let delay_ps = 0.5 * (drise + dfall) * 1e12
  let power = -isup * supply * 1e6
  echo "i_elem_ua_0p$point = $&ielem_ua"
  echo "delay_ps_0p$point = $&delay_ps"
  echo "vtoi: power $&power uW"
  if power > $pmax
    set pmax = "$&power"
  end
  if $point = 15
    set dlow = "$&delay_ps"
  end
  if $point = 35
    set dmid = "$&delay_ps"
  end
  if $point = 55
    set dhigh = "$&delay_ps"
  end
end

* report slope and worst power
let slope = ($dlow - $dhigh) / 0.4
echo "delay_slope_ps_per_v = $&slope"
echo "power_uw = $pmax"

* read the vpb ripple at mid-range with the chain clocked
echo "vtoi: running the ripple check"
alter Vctl dc = 0.35
tran 0.5p 3.2n 0 1p
meas tran vpbmax max v(vpb) from=2.37n to=3.2n
meas tran vpbmin min v(vpb) from=2.37n to=3.2n
let ripple_mv = (vpbmax - vpbmin) * 1e3
echo "vpb_ripple_mv = $&ripple_mv"

* raise both supplies by 20 mV at mid-range and compare the delay
echo "vtoi: running the supply step"
let vnom = mean(v(vdds))
set vnominal = "$&vnom"
let vhigh = vnom + 0.02
alter Vsup dc = $&vhigh
alter Vline dc = $&vhigh
tran 0.5p 3.2n 0 1p
let half = 0.5 * mean(v(vdds))
meas tran drise trig v(o1) val=$&half rise=5 targ v(o2) val=$&half rise=5
meas tran dfall trig v(o1) val=$&half fall=5 targ v(o2) val=$&half fall=5
let dstep = 0.5 * (drise + dfall) * 1e12 - $dmid
echo "delay_supply_ps = $&dstep"
alter Vsup dc = $vnominal
alter Vline dc = $vnominal

* step vctrl by 50 mV with the clock held low
* The clock is stopped here because its kickback on vpb is larger than the 5% band.
echo "vtoi: running the settling step"
alter @Vclk[pulse] = [ 0 0 50p 17p 17p 191.3p 416.7p ]
tran 0.5p 6n 0 1p
let tlast = time[length(time) - 1]
echo "vtoi: reached $&tlast s"
meas tran vbefore find v(vpb) at=3.5n
meas tran vafter find v(vpb) at=6n
let error = abs(v(vpb) - vafter)
let band = 0.05 * abs(vafter - vbefore)
meas tran tsettle when error=$&band cross=last
let settle_ps = (tsettle - 3.5n) * 1e12
echo "vtoi: vpb moves from $&vbefore V to $&vafter V"
echo "vpb_settle_ps = $&settle_ps"
wrdata vpb_step.txt v(vpb) v(vctrl) v(xdut.rep)

* drive vctrl with AC at mid-range and read the probe current
* The response is taken against v(vctrl), so that Rctl and the gate load of vctrl do not count.
echo "vtoi: running the vctrl AC sweep"
alter @Vctl[acmag] = 1
ac dec 40 1e6 2e10
let gain = abs(i(Vprobe) / v(vctrl))
let gain_low = gain[0]
let relative = gain / gain_low
meas ac fpole when relative=0.70710678 fall=1
let pole_mhz = fpole / 1e6
let peaking_db = vecmax(db(relative))
echo "vctrl_pole_mhz = $&pole_mhz"
echo "vctrl_peaking_db = $&peaking_db"
alter @Vctl[acmag] = 0

* put AC on both supplies and read how closely vpb follows
echo "vtoi: running the supply AC sweep"
alter @Vsup[acmag] = 1
alter @Vline[acmag] = 1
ac dec 40 1e6 2e10
let follow = abs(v(vdds) - v(vpb)) / abs(v(vdds))
meas ac ratio find follow at=1e8
echo "vpb_supply_ratio_100meg = $&ratio"
alter @Vsup[acmag] = 0
alter @Vline[acmag] = 0
.endc
.end
