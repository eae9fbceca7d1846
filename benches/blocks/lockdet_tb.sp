* dactap lock detector testbench
.include header.spice
.include cells.spice

.options method=trap

* power the block alone from vsup, loads from vload
Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vload vload 0 {vdd}

* drive the reference at 2.4 GHz
Vref refsrc 0 PULSE(0 {vdd} 100p 15p 15p 193.33p 416.67p)
Rref refsrc ref 150

* drive up and dn with preset pulses in series with test pulses
* A width is taken at half swing, so each pulse is given a flat top of the
* width less one 15 ps edge.
Vuppre uppre 0 PULSE(0 {vdd} 100p 15p 15p 45p 416.67p 2)
Vuptest upsrc uppre PULSE(0 0 933.33p 15p 15p 5p 416.67p 2)
Rup upsrc up 150
Vdnpre dnpre 0 PULSE(0 {vdd} 100p 15p 15p 45p 416.67p 2)
Vdntest dnsrc dnpre PULSE(0 0 933.33p 15p 15p 5p 416.67p 2)
Rdn dnsrc dn 150

* drive ck in three pieces (run, restart, stop high)
Vck1 ckrun 0 PULSE(0 {vdd} 100p 15p 15p 193.33p 416.67p 1000)
Vck2 ckback ckrun PULSE(0 0 1u 15p 15p 193.33p 416.67p 1)
Vck3 cksrc ckback PULSE(0 0 1u 15p 15p 1 2 1)
Rck cksrc ck 150

Xdut ck ref up dn inwin ckok vdd vss dactap_lockdet

* load each output with two gate fins
Nlwn inwinl inwin vss vss nmos_lvt l=20n nfin=1
Nlwp inwinl inwin vload vload pmos_lvt l=20n nfin=1
Nlkn ckokl ckok vss vss nmos_lvt l=20n nfin=1
Nlkp ckokl ckok vload vload pmos_lvt l=20n nfin=1
Cll1 inwinl 0 {cwire}
Cll2 ckokl 0 {cwire}

.control
set noaskquit

* keep constants and counters in the const plot, which destroy all leaves alone
op
let supply = v(vdd)
set vh = "$&supply"
setplot const
let vh = $vh
let half = vh/2
let per = 416.67e-12
let edge = 15e-12
let tref = 100e-12
let tstart = tref + 2*per
let incomplete = 0
let stuck = 0
destroy all

* check each pulse width, one input at a time and both together
echo "lockdet: window cases"
let kind = 0
foreach sig up dn both
  let aup = vh
  let adn = vh
  if kind = 1
    let aup = 0
  end
  if kind = 0
    let adn = 0
  end
  foreach w 20 30 40 60
    let testpw = $w*1e-12 - edge
    let reads = 0

    * preset the flip-flop out of window, then in window
    foreach pre 60 20
      let prepw = $pre*1e-12 - edge
      let tstop = tref + 4*per
      alter @vuppre[pulse] = [ 0 $&vh $&tref $&edge $&edge $&prepw $&per 2 ]
      alter @vdnpre[pulse] = [ 0 $&vh $&tref $&edge $&edge $&prepw $&per 2 ]
      alter @vuptest[pulse] = [ 0 $&aup $&tstart $&edge $&edge $&testpw $&per 2 ]
      alter @vdntest[pulse] = [ 0 $&adn $&tstart $&edge $&edge $&testpw $&per 2 ]
      tran 1p $&tstop 0 0.5p
      set short = 0
      if time[length(time)-1] < 0.999*tstop
        set short = 1
      end
      set bit = 0
      if v(inwin)[length(time)-1] > half
        set bit = 1
      end
      setplot const
      let incomplete = incomplete + $short
      let reads = reads + $bit
      destroy all
    end

    * count a case that followed its preset as stuck
    if reads = 1
      let stuck = stuck + 1
    end
    let result = 0
    if reads = 2
      let result = 1
    end
    echo "inwin_$sig$w = $&result"
  end
  let kind = kind + 1
end
echo "inwin_stuck = $&stuck"

* bisect the window on up alone, dn alone and both
let kind = 0
foreach name window_up_ps window_dn_ps window_both_ps
  let aup = vh
  let adn = vh
  if kind = 0
    let adn = 0
  end
  if kind = 1
    let aup = 0
  end
  let low = 12e-12
  let high = 60e-12
  let step = 0
  while step < 8
    let width = (low + high)/2
    let testpw = width - edge
    let prepw = 60e-12 - edge
    let tstop = tref + 4*per
    alter @vuppre[pulse] = [ 0 $&vh $&tref $&edge $&edge $&prepw $&per 2 ]
    alter @vdnpre[pulse] = [ 0 $&vh $&tref $&edge $&edge $&prepw $&per 2 ]
    alter @vuptest[pulse] = [ 0 $&aup $&tstart $&edge $&edge $&testpw $&per 2 ]
    alter @vdntest[pulse] = [ 0 $&adn $&tstart $&edge $&edge $&testpw $&per 2 ]
    tran 1p $&tstop 0 0.5p
    set short = 0
    if time[length(time)-1] < 0.999*tstop
      set short = 1
    end
    set bit = 0
    if v(inwin)[length(time)-1] > half
      set bit = 1
    end
    setplot const
    let incomplete = incomplete + $short
    if $bit = 1
      let low = width
    else
      let high = width
    end
    destroy all
    let step = step + 1
  end
  let window = 1e12*(low + high)/2
  echo "$name = $&window"
  let kind = kind + 1
end

* run ck, stop it low, restart it and stop it high, at 1.6 and 2.4 GHz
echo "lockdet: clock presence"
alter @vuppre[pulse] = [ 0 0 1e-10 1.5e-11 1.5e-11 1e-11 4e-10 1 ]
alter @vdnpre[pulse] = [ 0 0 1e-10 1.5e-11 1.5e-11 1e-11 4e-10 1 ]
alter @vuptest[pulse] = [ 0 0 1e-10 1.5e-11 1.5e-11 1e-11 4e-10 1 ]
alter @vdntest[pulse] = [ 0 0 1e-10 1.5e-11 1.5e-11 1e-11 4e-10 1 ]
let kind = 0
foreach clock 1.6e9 2.4e9
  let count = 10
  if kind = 1
    let count = 15
  end
  let cper = 1/$clock
  let cpw = cper/2 - edge
  let trestart = tref + count*cper + 4e-9
  let thold = trestart + count*cper
  let tstop = thold + 4.5e-9
  let tmid = trestart - 1e-9
  let tend = thold + 1e-9
  let trun = tref + 1e-9
  let trun2 = trestart + 1e-9
  alter @vck1[pulse] = [ 0 $&vh $&tref $&edge $&edge $&cpw $&cper $&count ]
  alter @vck2[pulse] = [ 0 $&vh $&trestart $&edge $&edge $&cpw $&cper $&count ]
  alter @vck3[pulse] = [ 0 $&vh $&thold $&edge $&edge 1 2 1 ]
  tran 1p $&tstop 0 1p
  set short = 0
  if time[length(time)-1] < 0.999*tstop
    set short = 1
  end

  * find the stop and restart edges of ck at the port
  meas tran tlow when v(ck)=$&half fall=last from=0 to=$&tmid
  meas tran tback when v(ck)=$&half rise=1 from=$&tmid
  meas tran thigh when v(ck)=$&half rise=last from=$&tmid to=$&tend

  * time the response of ckok, with -1 left by a failed measurement
  let fall_low = -1
  let rise = -1
  let fall_high = -1
  meas tran fall_low when v(ckok)=$&half fall=1 from=$&tlow
  meas tran rise when v(ckok)=$&half rise=1 from=$&tback
  meas tran fall_high when v(ckok)=$&half fall=1 from=$&thigh
  meas tran low1 min v(ckok) from=$&trun to=$&tlow
  meas tran low2 min v(ckok) from=$&trun2 to=$&thigh
  let least = low1
  if low2 < low1
    let least = low2
  end
  let least = least/vh
  let fall_low_ns = 1e9*(fall_low - tlow)
  let fall_high_ns = 1e9*(fall_high - thigh)
  let rise_ns = 1e9*(rise - tback)
  if fall_low < 0
    let fall_low_ns = 99
  end
  if fall_high < 0
    let fall_high_ns = 99
  end
  if rise < 0
    let rise_ns = 99
  end
  let fall_ns = fall_low_ns
  if fall_high_ns > fall_low_ns
    let fall_ns = fall_high_ns
  end
  if kind = 0
    echo "ckok_min_running = $&least"
    echo "ckok_fall_low_ns = $&fall_low_ns"
    echo "ckok_fall_high_ns = $&fall_high_ns"
    echo "ckok_fall_ns = $&fall_ns"
    echo "ckok_rise_ns = $&rise_ns"
  else
    echo "ckok_min_running_2g4 = $&least"
    echo "ckok_fall_ns_2g4 = $&fall_ns"
    echo "ckok_rise_ns_2g4 = $&rise_ns"
  end
  setplot const
  let incomplete = incomplete + $short
  destroy all
  let kind = kind + 1
end

* draw power with everything toggling at 2.4 GHz and 30 ps pulses
echo "lockdet: power"
let testpw = 30e-12 - edge
let ckpw = per/2 - edge
let tstop = 6e-9
let tpow = tref + 2e-9
let tpow2 = tpow + 8*per
alter @vck1[pulse] = [ 0 $&vh $&tref $&edge $&edge $&ckpw $&per 100 ]
alter @vck2[pulse] = [ 0 0 1e-6 1.5e-11 1.5e-11 1e-11 4e-10 1 ]
alter @vck3[pulse] = [ 0 0 1e-6 1.5e-11 1.5e-11 1e-11 4e-10 1 ]
alter @vuppre[pulse] = [ 0 $&vh $&tref $&edge $&edge $&testpw $&per 100 ]
alter @vdnpre[pulse] = [ 0 $&vh $&tref $&edge $&edge $&testpw $&per 100 ]
tran 1p $&tstop 0 1p
set short = 0
if time[length(time)-1] < 0.999*tstop
  set short = 1
end
let isup = -1
meas tran isup avg i(vsup) from=$&tpow to=$&tpow2
let power_uw = -1e6*isup*vh
echo "power_uw = $&power_uw"
setplot const
let incomplete = incomplete + $short
echo "incomplete_runs = $&incomplete"
.endc

.end
