dactap phase detector testbench
.include header.spice
.include cells.spice

.param period=416.667p edge=25p start=150p offset=30p

* pump and next-stage gates, two nmos and two pmos fins
* Drains sit across the load supply to give the gates a channel and a Miller term.
.subckt gates4 in vload
Nln vload in 0 0 nmos_lvt l=20n nfin=2
Nlp 0 in vload vload pmos_lvt l=20n nfin=2
.ends gates4

* detector with its drivers and loads
* up and dn carry the pump plus start control and lock detector, upb and dnb the pump alone.
.subckt station refsrc fbsrc clrsrc up upb dn dnb supply vload
Rref refsrc ref 150
Rfb fbsrc fb 150
Rclr clrsrc clr 150
Cwref ref 0 {cwire}
Cwfb fb 0 {cwire}
Cwclr clr 0 {cwire}
Xpfd ref fb clr up upb dn dnb supply 0 dactap_pfd
Xup1 up vload gates4
Xup2 up vload gates4
Xupb upb vload gates4
Xdn1 dn vload gates4
Xdn2 dn vload gates4
Xdnb dnb vload gates4
.ends station

* supplies
* Ramp the supplies from zero with clr high, because the fast cold corner finds no operating point
* at full supply without gmin stepping and then fails its first time step.
Vsupm20 supm20 0 PWL(0 0 30p {vdd})
Vsupm5 supm5 0 PWL(0 0 30p {vdd})
Vsupz supz 0 PWL(0 0 30p {vdd})
Vsupp5 supp5 0 PWL(0 0 30p {vdd})
Vsupp20 supp20 0 PWL(0 0 30p {vdd})
Vsupc supc 0 PWL(0 0 30p {vdd})
Vload vload 0 PWL(0 0 30p {vdd})

* reference and offset feedback clocks
Vref refsrc 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vfbm20 fbm20 0 PULSE(0 {vdd} {start-20p} {edge} {edge} {period/2-edge} {period})
Vfbm5 fbm5 0 PULSE(0 {vdd} {start-5p} {edge} {edge} {period/2-edge} {period})
Vfbz fbz 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vfbp5 fbp5 0 PULSE(0 {vdd} {start+5p} {edge} {edge} {period/2-edge} {period})
Vfbp20 fbp20 0 PULSE(0 {vdd} {start+20p} {edge} {edge} {period/2-edge} {period})

* clear once at power-up
Vclr clrsrc 0 PWL(0 0 30p {vdd} 50p {vdd} 70p 0)

* offset sweep
Xm20 refsrc fbm20 clrsrc upm20 upbm20 dnm20 dnbm20 supm20 vload station
Xm5 refsrc fbm5 clrsrc upm5 upbm5 dnm5 dnbm5 supm5 vload station
Xz refsrc fbz clrsrc upz upbz dnz dnbz supz vload station
Xp5 refsrc fbp5 clrsrc upp5 upbp5 dnp5 dnbp5 supp5 vload station
Xp20 refsrc fbp20 clrsrc upp20 upbp20 dnp20 dnbp20 supp20 vload station

* clear test
* Feedback edges arrive alone first and leave dn set. Then clr is held while both inputs run and
* released with both low, about 90 ps before a reference edge that leads feedback by offset.
Vrefc refc 0 PULSE(0 {vdd} {start+2*period} {edge} {edge} {period/2-edge} {period})
Vfbc fbc 0 PULSE(0 {vdd} {start+offset} {edge} {edge} {period/2-edge} {period})
Vclrc clrc 0 PWL(0 0 30p {vdd} 50p {vdd} 70p 0 600p 0 620p {vdd} 2120p {vdd} 2140p 0)
Xc refc fbc clrc upc upbc dnc dnbc supc vload station

.options method=trap noinit
.control
set noaskquit
echo "running 4.8 ns transient"
tran 0.5p 4.8n 0 0.5p

* check the run reached its stop time
let tend = time[length(time)-1]
if tend < 4.79e-9
  echo "error: run stopped at $&tend s"
  quit 1
end

* send crossing times to a log to keep them out of the figures
echo "crossing times" > meas.log
let vh = v(supz)[length(time)-1]/2
let period = 416.667e-12
let start = 150e-12
let missed = 0
let skewup = 0
let skewdn = 0
let index = 0

* measure widths and skews over cycles 3 to 10 at each offset
foreach tag m20 m5 z p5 p20
  echo "measuring offset $tag"
  let sum = 0
  let sumboth = 0
  let k = 3
  while k <= 10
    let tur = -1
    let tuf = -1
    let tdr = -1
    let tdf = -1
    let tbf = -1
    let tbr = -1
    let tcf = -1
    let tcr = -1
    meas tran tur when v(up$tag)=$&vh rise=$&k td=100p >> meas.log
    meas tran tuf when v(up$tag)=$&vh fall=$&k td=100p >> meas.log
    meas tran tdr when v(dn$tag)=$&vh rise=$&k td=100p >> meas.log
    meas tran tdf when v(dn$tag)=$&vh fall=$&k td=100p >> meas.log
    meas tran tbf when v(upb$tag)=$&vh fall=$&k td=100p >> meas.log
    meas tran tbr when v(upb$tag)=$&vh rise=$&k td=100p >> meas.log
    meas tran tcf when v(dnb$tag)=$&vh fall=$&k td=100p >> meas.log
    meas tran tcr when v(dnb$tag)=$&vh rise=$&k td=100p >> meas.log
    if tur < 0 | tuf < 0 | tdr < 0 | tdf < 0 | tbf < 0 | tbr < 0 | tcf < 0 | tcr < 0
      let missed = missed + 1
    end
    let sum = sum + (tuf - tur) - (tdf - tdr)
    let sumboth = sumboth + (tuf - tur) + (tdf - tdr)
    if abs(tur - tbf) > skewup
      let skewup = abs(tur - tbf)
    end
    if abs(tuf - tbr) > skewup
      let skewup = abs(tuf - tbr)
    end
    if abs(tdr - tcf) > skewdn
      let skewdn = abs(tdr - tcf)
    end
    if abs(tdf - tcr) > skewdn
      let skewdn = abs(tdf - tcr)
    end
    let k = k + 1
  end
  let updn = sum/8*1e12
  let width = sumboth/16*1e12
  echo "updn_ps_$tag = $&updn"
  echo "mean_width_ps_$tag = $&width"

  * keep the zero-offset width as the pulse figure
  if index = 2
    let pulse_ps = width
  end
  let index = index + 1
end

* report pulse, skews and power at zero offset
let from = start + 2*period
let to = start + 10*period
let iavg = 0
meas tran iavg avg i(vsupz) from=$&from to=$&to >> meas.log
let power_uw = -iavg*2*vh*1e6
let skew_up_ps = skewup*1e12
let skew_dn_ps = skewdn*1e12
echo "pulse_ps = $&pulse_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "power_uw = $&power_uw"

* check that dn was set, then held clear with edges arriving
echo "measuring clear test"
let dnset = -1
let upmax = 1
let dnmax = 1
meas tran dnset find v(dnc) at=550p >> meas.log
meas tran upmax max v(upc) from=700p to=2200p >> meas.log
meas tran dnmax max v(dnc) from=700p to=2200p >> meas.log
let clr_hold_ok = 0
if dnset > 1.8*vh & upmax < 0.2*vh & dnmax < 0.2*vh
  let clr_hold_ok = 1
end
echo "clr_hold_ok = $&clr_hold_ok"

* check that the first edges after release set up and dn
let tref = -1
let tfb = -1
let tur = -1
let tuf = -1
let tdr = -1
let tdf = -1
meas tran tref when v(xc.ref)=$&vh rise=4 td=100p >> meas.log
meas tran tfb when v(xc.fb)=$&vh rise=6 td=100p >> meas.log
meas tran tur when v(upc)=$&vh rise=1 td=100p >> meas.log
meas tran tuf when v(upc)=$&vh fall=1 td=100p >> meas.log
meas tran tdr when v(dnc)=$&vh rise=2 td=100p >> meas.log
meas tran tdf when v(dnc)=$&vh fall=2 td=100p >> meas.log
let first_edge_ok = 0
let first_updn_ps = ((tuf - tur) - (tdf - tdr))*1e12
if tref > 0 & tfb > 0 & tur > tref & tur < tref + 40e-12 & tdr > tfb & tdr < tfb + 40e-12 & abs(first_updn_ps - 30) < 5
  let first_edge_ok = 1
end
echo "first_updn_ps = $&first_updn_ps"
echo "first_edge_ok = $&first_edge_ok"

* fail the run on any missing crossing
if missed > 0
  echo "error: $&missed cycles lack a crossing"
  quit 1
end
quit 0
.endc
.end
