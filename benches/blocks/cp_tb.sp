dactap charge pump testbench
.include header.spice
.include cells.spice

* test settings, changed by alterparam in the control block
.param code=2 holdmv=350 upon=0 dnon=0 pulsing=0 enable=1 parkon=0 faston=0 slowon=0
.param period=416.667p tpulse=2n

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias stand-in, 10 uA into the reference diode
Ibias 0 vbn 10u
Nbias vbn vbn vss vss nmos_lvt l=40n nfin=2

* pfd stand-in, aligned 30 ps pulses through 150 ohm
Vup upsrc 0 pulse({vdd*upon} {vdd*(upon+pulsing)} {tpulse} 15p 15p 15p {period})
Vupb upbsrc 0 pulse({vdd*(1-upon)} {vdd*(1-upon-pulsing)} {tpulse} 15p 15p 15p {period})
Vdn dnsrc 0 pulse({vdd*dnon} {vdd*(dnon+pulsing)} {tpulse} 15p 15p 15p {period})
Vdnb dnbsrc 0 pulse({vdd*(1-dnon)} {vdd*(1-dnon-pulsing)} {tpulse} 15p 15p 15p {period})
Rup upsrc up 150
Rupb upbsrc upb 150
Rdn dnsrc dn 150
Rdnb dnbsrc dnb 150

* logic stand-in
Vi0 i0src 0 {vdd*(code-2*floor(code/2))}
Vi1 i1src 0 {vdd*floor(code/2)}
Ven ensrc 0 {vdd*enable}
Vpark parksrc 0 {vdd*parkon}
Vfast fastsrc 0 {vdd*faston}
Vslow slowsrc 0 {vdd*slowon}
Ri0 i0src i0 150
Ri1 i1src i1 150
Ren ensrc en 150
Rpark parksrc park 150
Rfast fastsrc fast 150
Rslow slowsrc slow 150

* vctrl held until 1 ns, then left on the control capacitor
Vhold holdsrc 0 {holdmv*1m}
Shold holdsrc vctrl holdctl 0 holdswitch
Vholdctl holdctl 0 pulse(1 0 1n 10p 10p 1 2)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* control capacitor and v-to-i input
Cctrl vctrl 0 {0.3p*cfac}
Cvtoi vctrl 0 {1f*cfac}

Xcp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd vss dactap_cp

.options method=trap

.control
set worst = 0

* measure static currents at each code and vctrl
foreach code 0 1 2 3
  foreach mv 150 350 550
    alterparam code = $code
    alterparam holdmv = $mv
    alterparam upon = 0
    alterparam dnon = 0
    reset
    op
    let idle = i(vhold)
    set idlevalue = "$&idle"
    alterparam upon = 1
    reset
    op
    let iup = (i(vhold) - $idlevalue) * 1e6
    set upvalue = "$&iup"
    alterparam upon = 0
    alterparam dnon = 1
    reset
    op
    let idn = ($idlevalue - i(vhold)) * 1e6
    let iup = $upvalue
    let mismatch = 200 * abs(iup - idn) / (iup + idn)
    echo "i_up_c{$code}_{$mv}mv_ua = $&iup"
    echo "i_dn_c{$code}_{$mv}mv_ua = $&idn"
    if mismatch > $worst
      set worst = "$&mismatch"
    end
  end
end
echo "mismatch_pct = $worst"
alterparam dnon = 0

* run locked-like pulses at code 2 and three vctrl values
alterparam code = 2
alterparam pulsing = 1
foreach mv 150 350 550
  alterparam holdmv = $mv
  reset
  tran 1p 44n 0 1p
  meas tran vstart find v(vctrl) at=1.95n
  meas tran vstop find v(vctrl) at=43.617n
  let drift = (vstop - vstart) / 100 * 1e6
  echo "drift_{$mv}mv_uv = $&drift"
  if $mv = 350
    meas tran isupply avg i(vdd) from=1.95n to=43.617n
    meas tran vsupply avg v(vdd) from=1.95n to=43.617n
    let power = -isupply * vsupply * 1e6
    echo "power_uw = $&power"
  end
  let tstop = time[length(time) - 1] * 1e9
  echo "lock_{$mv}mv_stop_ns = $&tstop"
end
alterparam pulsing = 0

* pull vctrl with each divider, pump disabled
alterparam enable = 0
alterparam holdmv = 150
alterparam parkon = 1
reset
tran 1p 41n 0 1p
meas tran park_v find v(vctrl) at=41n
meas tran tpark when v(vctrl)=park_v-2m rise=1
let park_ns = (tpark - 1n) * 1e9
echo "park_v = $&park_v"
echo "park_ns = $&park_ns"

alterparam parkon = 0
alterparam faston = 1
reset
tran 1p 41n 0 1p
meas tran fast_v find v(vctrl) at=41n
meas tran tfast when v(vctrl)=fast_v-2m rise=1
let fast_ns = (tfast - 1n) * 1e9
echo "fast_v = $&fast_v"
echo "fast_ns = $&fast_ns"

alterparam faston = 0
alterparam slowon = 1
alterparam holdmv = 550
reset
tran 1p 41n 0 1p
meas tran slow_v find v(vctrl) at=41n
meas tran tslow when v(vctrl)=slow_v+2m fall=1
let slow_ns = (tslow - 1n) * 1e9
echo "slow_v = $&slow_v"
echo "slow_ns = $&slow_ns"
.endc
.end
