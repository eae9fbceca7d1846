dactap charge pump testbench
.include header.spice
.include cells.spice

* test settings, changed by alterparam in the control block
.param code=2 holdmv=350 upon=0 dnon=0 uppulse=0 dnpulse=0 enable=1 parkon=0 faston=0 slowon=0
.param period=416.667p tpulse=2n upflat=15p dnflat=15p trelease=1n ical=0 rcut=1e12
.param vbpidle=0.3 rhold=1e12 rdummy=1e12

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* bias stand-in, 10 uA into the reference diode
Ibias 0 vbn 10u
Nbias vbn vbn vss vss nmos_lvt l=40n nfin=2

* pfd stand-in, aligned 30 ps pulses through 150 ohm
Vup upsrc 0 pulse({vdd*upon} {vdd*(upon+uppulse)} {tpulse} 15p 15p {upflat} {period})
Vupb upbsrc 0 pulse({vdd*(1-upon)} {vdd*(1-upon-uppulse)} {tpulse} 15p 15p {upflat} {period})
Vdn dnsrc 0 pulse({vdd*dnon} {vdd*(dnon+dnpulse)} {tpulse} 15p 15p {dnflat} {period})
Vdnb dnbsrc 0 pulse({vdd*(1-dnon)} {vdd*(1-dnon-dnpulse)} {tpulse} 15p 15p {dnflat} {period})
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

* vctrl held until trelease, then left on the control capacitor
Vhold holdsrc 0 {holdmv*1m}
Shold holdsrc vctrl holdctl 0 holdswitch
Vholdctl holdctl 0 pulse(1 0 {trelease} 10p 10p 1 2)
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e13

* control capacitor and v-to-i input
Cctrl vctrl 0 {0.35p*cfac}
Cvtoi vctrl 0 {1f*cfac}

* known 40 ps charge into vctrl, to check the charge measurement
Ical 0 vctrl pulse(0 {ical} {tpulse} 15p 15p 25p 10n)

Xcp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd vss dactap_cp

* pulse cap held off for the static currents
* The cap cuts a held up or dn, so for the DC points the ends of its delay chains are forced
* to their idle levels through rcut (1 ohm there, 1 Tohm elsewhere).
Vcutup cutupsrc 0 0
Rcutup cutupsrc xcp.upd {rcut}
Vcutdn cutdnsrc 0 {vdd}
Rcutdn cutdnsrc xcp.dnbd {rcut}

* vbp held at its idle level for the static currents
* The pump's servo sets vbp while both switches face the dummy, and a held up or dn leaves the
* dummy with one side's current alone, which would run vbp to a rail.
Vvbp vbpsrc 0 {vbpidle}
Rvbp vbpsrc xcp.vbp {rhold}

* dummy held at vctrl for the static currents
* With up or dn held, the dummy node carries one side's current alone and runs to a rail, where
* no operating point was found. It is held at vctrl through rdummy (1 ohm there, 1 Tohm
* elsewhere), which is where it sits during a pulse.
Vdummy dummysrc 0 {holdmv*1m}
Rdummy dummysrc xcp.dummy {rdummy}

* Plain Newton iteration never reached an operating point here, so each starts with gmin stepping.
.options method=trap abstol=1e-10 noopiter

.control
set worst = 0

* measure static currents at each code and vctrl
alterparam rcut = 1
foreach code 0 1 2 3
  foreach mv 150 350 550
    alterparam code = $code
    alterparam holdmv = $mv
    alterparam upon = 0
    alterparam dnon = 0
    alterparam rhold = 1e12
    alterparam rdummy = 1e12
    reset
    op
    let opok = 0
    let opok = length(i(vhold))
    if opok = 0
      echo "error: no idle operating point at code $code and $mv mV"
      continue
    end
    let idle = i(vhold)
    set idlevalue = "$&idle"
    let vbpnow = v(xcp.vbp)
    if $mv = 350
      let power = -i(vdd) * v(vdd) * 1e6
      echo "power_c{$code}_idle_uw = $&power"
    end

    * hold vbp and the dummy, then hold up and dn in turn
    alterparam vbpidle = $&vbpnow
    alterparam rhold = 1
    alterparam rdummy = 1
    alterparam upon = 1
    reset
    op
    let opok = 0
    let opok = length(i(vhold))
    if opok = 0
      echo "error: no operating point with up held at code $code and $mv mV"
      continue
    end
    let iup = (i(vhold) - $idlevalue) * 1e6
    set upvalue = "$&iup"
    alterparam upon = 0
    alterparam dnon = 1
    reset
    op
    let opok = 0
    let opok = length(i(vhold))
    if opok = 0
      echo "error: no operating point with dn held at code $code and $mv mV"
      continue
    end
    let idn = ($idlevalue - i(vhold)) * 1e6
    let iup = $upvalue
    let mismatch = 200 * abs(iup - idn) / (iup + idn)
    echo "i_up_c{$code}_{$mv}mv_ua = $&iup"
    echo "i_dn_c{$code}_{$mv}mv_ua = $&idn"
    if mismatch > $worst
      set worst = "$&mismatch"
    end
    if $code = 2
      if $mv = 350
        set upstatic = "$&iup"
        set dnstatic = "$&idn"
      end
    end
  end
end
echo "mismatch_pct = $worst"
alterparam upon = 0
alterparam dnon = 0
alterparam rcut = 1e12
alterparam rhold = 1e12
alterparam rdummy = 1e12
if $?upstatic = 0
  echo "error: no static currents at code 2 and 0.35 V"
  set upstatic = 0
  set dnstatic = 0
end
if $upstatic < 75 | $dnstatic < 75
  echo "error: static currents at code 2 and 0.35 V of $upstatic and $dnstatic uA"
end

* run locked-like pulses at code 2 and three vctrl values
* The cap chains' nodes hold far less charge than chgtol, so the step control does not see
* their edges. Steps above 10 ps skip them after each pulse and the next step then fails
* (timestep too small), so every run with pulses caps the step at 10 ps.
alterparam code = 2
alterparam uppulse = 1
alterparam dnpulse = 1
foreach mv 150 350 550
  alterparam holdmv = $mv
  reset
  tran 1p 44n 0 10p
  let tend = 0
  let tend = time[length(time) - 1]
  let tstop = tend * 1e9
  echo "lock_{$mv}mv_stop_ns = $&tstop"
  if tend < 43.99e-9
    echo "error: locked-like run at $mv mV stopped at $&tend s"
    continue
  end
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
end
alterparam uppulse = 0
alterparam dnpulse = 0

* single pulses with vctrl held at 0.35 V
* Each pulse's charge is the held source's current less its idle level before the pulse,
* integrated until 1.6 ns after the longest pulse ends. Divided by the static current, it
* gives the pulse's equivalent width, and a 400 ps pulse gives the cap.
* The pulse comes at 0.8 ns, since the run starts from its operating point with vctrl held.
* The charge tolerance is cut to 1e-18 C after each reset, so that the step control follows the
* switch and chain edges: with 10 ps steps alone a 40 ps pulse read 0.35 ps wide of a 1 ps
* step run, and with the cut 0.01 ps.
alterparam holdmv = 350
alterparam trelease = 1
alterparam period = 10n
alterparam tpulse = 800p

* check the charge measurement on a known 40 ps current pulse, both signs
echo "checking the charge measurement"
alterparam enable = 0
foreach sign 1 -1
  let icheck = $sign * 100e-6
  alterparam ical = $&icheck
  if $sign > 0
    set side = up
  else
    set side = dn
  end
  reset
  option chgtol = 1e-18
  tran 1p 2.8n 0 10p
  let tend = 0
  let tend = time[length(time) - 1]
  if tend < 2.79e-9
    echo "error: check run stopped at $&tend s"
    continue
  end
  meas tran qbase avg i(vhold) from=0.2n to=0.7n
  meas tran qtotal integ i(vhold) from=0.7n to=2.8n
  let qcheck = $sign * (qtotal - qbase * 2.1e-9) / 100e-6 * 1e12
  echo "check_{$side}_ps = $&qcheck"
  if abs(qcheck - 40) > 0.4
    echo "error: the charge check read $&qcheck ps for a 40 ps pulse"
  end
end
alterparam ical = 0
alterparam enable = 1

* run single up and dn pulses from 20 to 60 ps, then one of 400 ps
echo "running single pulses"
foreach sign 1 -1
  foreach width 20 30 40 50 60 400
    let flat = ($width - 15) * 1e-12
    if $sign > 0
      alterparam uppulse = 1
      alterparam dnpulse = 0
      alterparam upflat = $&flat
      set side = up
      set static = $upstatic
    else
      alterparam uppulse = 0
      alterparam dnpulse = 1
      alterparam dnflat = $&flat
      set side = dn
      set static = $dnstatic
    end
    reset
    option chgtol = 1e-18
    tran 1p 2.8n 0 10p
    let tend = 0
    let tend = time[length(time) - 1]
    if tend < 2.79e-9
      echo "error: $side pulse run of $width ps stopped at $&tend s"
      continue
    end
    if $static = 0
      echo "error: no static current for the $side pulse of $width ps"
      continue
    end
    meas tran qbase avg i(vhold) from=0.2n to=0.7n
    meas tran qtotal integ i(vhold) from=0.7n to=2.8n
    let equivalent = $sign * (qtotal - qbase * 2.1e-9) / ($static * 1e-6) * 1e12
    if $width = 400
      echo "cap_{$side}_ps = $&equivalent"
    else
      echo "pass_{$side}_{$width}ps_ps = $&equivalent"
    end
  end
end
alterparam uppulse = 0
alterparam dnpulse = 0
alterparam upflat = 15p
alterparam dnflat = 15p
alterparam trelease = 1n
alterparam period = 416.667p
alterparam tpulse = 2n

* pull vctrl with each divider, pump disabled
* No pulse runs here, so the step may grow to 100 ps.
alterparam enable = 0
alterparam holdmv = 150
alterparam parkon = 1
reset
tran 1p 41n 0 100p
let tend = 0
let tend = time[length(time) - 1]
if tend < 40.99e-9
  echo "error: park run stopped at $&tend s"
else
  meas tran park_v find v(vctrl) at=41n
  meas tran tpark when v(vctrl)=park_v-2m rise=1
  let park_ns = (tpark - 1n) * 1e9
  echo "park_v = $&park_v"
  echo "park_ns = $&park_ns"
end

alterparam parkon = 0
alterparam faston = 1
reset
tran 1p 41n 0 100p
let tend = 0
let tend = time[length(time) - 1]
if tend < 40.99e-9
  echo "error: fast run stopped at $&tend s"
else
  meas tran fast_v find v(vctrl) at=41n
  meas tran tfast when v(vctrl)=fast_v-2m rise=1
  let fast_ns = (tfast - 1n) * 1e9
  echo "fast_v = $&fast_v"
  echo "fast_ns = $&fast_ns"
end

alterparam faston = 0
alterparam slowon = 1
alterparam holdmv = 550
reset
tran 1p 41n 0 100p
let tend = 0
let tend = time[length(time) - 1]
if tend < 40.99e-9
  echo "error: slow run stopped at $&tend s"
else
  meas tran slow_v find v(vctrl) at=41n
  meas tran tslow when v(vctrl)=slow_v+2m fall=1
  let slow_ns = (tslow - 1n) * 1e9
  echo "slow_v = $&slow_v"
  echo "slow_ns = $&slow_ns"
end
rusage time
.endc
.end
