* dactap phgen testbench
.include header.spice
.include cells.spice

.param period=416.667p duty=0.5
.param edge=20p
.param start=100p

* supply each group apart so that the block's own current can be read
Vph vph 0 {vdd}
Vline vline 0 {vdd}
Vload vload 0 {vdd}
Vbias vpb 0 0.12
Vband vband 0 {vdd}

* drive reset half a period after set
Vset sets 0 pulse(0 {vdd} {start} {edge} {edge} {duty*period-edge} {period})
Vrst rsts 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {duty*period-edge} {period})
Rset sets setin 150
Rrst rsts rstin 150

* shape set and rst with line elements in band 1
Xset setin set vpb vband 0 0 vline 0 dactap_mcbl
Xrst rstin rst vpb vband 0 0 vline 0 dactap_mcbl

* load each tap with the next element, a second phase generator input and wire
Nset1 0 set 0 0 nmos_lvt l=20n nfin=2
Nset2 0 set 0 0 nmos_lvt l=20n nfin=2
Nset3 0 set 0 0 nmos_lvt l=20n nfin=2
Nset4 0 set 0 0 nmos_lvt l=20n nfin=2
Nset5 0 set 0 0 nmos_lvt l=20n nfin=2
Nset6 0 set 0 0 nmos_lvt l=20n nfin=2
Nset7 0 set 0 0 nmos_lvt l=20n nfin=2
Nset8 0 set 0 0 nmos_lvt l=20n nfin=2
Nset9 0 set 0 0 nmos_lvt l=20n nfin=2
Nset10 vline set vline vline pmos_lvt l=20n nfin=2
Cset set 0 {cwire}
Nrst1 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst2 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst3 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst4 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst5 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst6 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst7 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst8 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst9 0 rst 0 0 nmos_lvt l=20n nfin=2
Nrst10 vline rst vline vline pmos_lvt l=20n nfin=2
Crst rst 0 {cwire}

* block under test
Xphgen set rst ph vph 0 dactap_phgen

* load ph with the tapbuf input stage
Nload1 buf ph 0 0 nmos_lvt l=20n nfin=6
Nload2 buf ph vload vload pmos_lvt l=20n nfin=6
Cload buf 0 {3f*cfac}

.options method=trap

.control
compose periods values 416.667e-12 625e-12 416.667e-12 416.667e-12 625e-12 625e-12
compose duties values 0.5 0.5 0.4 0.6 0.4 0.6
let dutys = vector(6)
let index = 0
foreach label 2g4 1g6 2g4_in40 2g4_in60 1g6_in40 1g6_in60
  let p = periods[index]
  let d = duties[index]
  let tstop = 100e-12 + 6 * p
  let window = 100e-12 + 3 * p - 10e-12
  alterparam period = $&p
  alterparam duty = $&d
  reset
  echo "phgen: running $label"
  tran 0.5p $&tstop

  * check that the run reached its stop time
  let tend = time[length(time) - 1]
  if tend < tstop - 1e-12
    echo "phgen: run $label stopped early at $&tend"
    quit 1
  end

  * measure the fourth cycle, after start-up
  * A failed meas keeps the value that it had, so preset each to -1 and check.
  let vhalf = v(vph)[0] / 2
  let tset = -1
  let trst = -1
  let trise = -1
  let tfall = -1
  let tnext = -1
  let tlow = -1
  let thigh = -1
  meas tran tset when v(set) = $&vhalf rise=1 td=$&window
  meas tran trst when v(rst) = $&vhalf rise=1 td=$&window
  meas tran trise when v(ph) = $&vhalf rise=1 td=$&window
  meas tran tfall when v(ph) = $&vhalf fall=1 td=$&window
  meas tran tnext when v(ph) = $&vhalf rise=2 td=$&window
  if tset < 0 | trst < 0 | trise < 0 | tfall < 0 | tnext < 0
    echo "phgen: run $label found no full output cycle"
    quit 1
  end
  meas tran iph avg i(Vph) from=$&window to=$&tnext
  let vlow = 0.1 * v(vph)[0]
  let vhigh = 0.9 * v(vph)[0]
  meas tran tlow when v(set) = $&vlow rise=1 td=$&window
  meas tran thigh when v(set) = $&vhigh rise=1 td=$&window
  let set_rise = (thigh - tlow) * 1e12
  let delay_set = (trise - tset) * 1e12
  let delay_rst = (tfall - trst) * 1e12
  let duty_ph = 100 * (tfall - trise) / (tnext - trise)
  let power = -iph * v(vph)[0] * 1e6
  echo "delay_set_ps_$label = $&delay_set"
  echo "delay_rst_ps_$label = $&delay_rst"
  echo "duty_pct_$label = $&duty_ph"
  echo "power_uw_$label = $&power"
  echo "set_rise_ps_$label = $&set_rise"

  * keep the results in the constant plot and drop the run
  set dutyval = "$&duty_ph"
  set powerval = "$&power"
  setplot const
  let dutys[index] = $dutyval
  if index = 0
    let power_2g4 = $powerval
  end
  let index = index + 1
  destroy all
end

* report the largest duty move against the input duty
let shift_2g4 = max(abs(dutys[2] - dutys[0]), abs(dutys[3] - dutys[0]))
let shift_1g6 = max(abs(dutys[4] - dutys[1]), abs(dutys[5] - dutys[1]))
echo "duty_shift_pct_2g4 = $&shift_2g4"
echo "duty_shift_pct_1g6 = $&shift_1g6"
echo "power_uw = $&power_2g4"
quit 0
.endc
.end
