dactap start control, first compare against line delay
* Two trials at each line delay from 0.3 T to 2.5 T at 2.4 GHz, the second one after a flush
* that leaves edges draining from the line. The line between the dummy element and element 16
* is an ideal delay of the bench, so that delays outside the band table can be set.

.include header.spice
.include cells.spice
* Gear integration: with trap the first trial at ff found no step, at 1.18 ns on the product with
* vpb through 400 ohm and at 23.6 ps on the faulted start control with vpb held ideal; Gear runs
* both to their end, at the cost of trap, where steps of at most 1 ps took 1.7 times as long.
.options method=gear
.param period=416.667p dline=1.1 tele=22p

* supply and input clock
Vdd vdd 0 {vdd}
Vck ckr 0 pulse(0 {vdd} 100p 20p 20p {period/2-20p} {period})
Rck ckr ck 50

* start: trial, flush, trial
Vstart startr 0 pwl(0 0 1.03n 0 1.05n {vdd} 3.53n {vdd} 3.55n 0 8.53n 0 8.55n {vdd} 11.03n {vdd} 11.05n 0)
Rstart startr start 1k

* receiver, dummy elements and element 16 as in the core; the detector takes the outputs of
* the two load dummies
* vpb comes from the V-to-I's follower, about 400 ohm (60 fins at some 70 uA beside its 1.5 kohm).
Vpb vpbs 0 0.1
Rpb vpbs vpb 400
Xin ck en_line en_ref lin ref vdd 0 dactap_inbuf
Xdl lin l0 vpb 0 0 0 vdd 0 dactap_mcbl
Xdr ref refd vpb 0 0 0 vdd 0 dactap_mcbl
Xdro refd tdro vpb 0 0 0 vdd 0 dactap_mcbl
Xe16 l15 fb vpb 0 0 0 vdd 0 dactap_mcbl
Xdo fb tdo vpb 0 0 0 vdd 0 dactap_mcbl

* elements 1 to 15 as an ideal delay, bench only
.model line_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
.model line_delay d_buffer(rise_delay={dline*period - tele} fall_delay={dline*period - tele})
.model line_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
Ain [l0] [d0] line_in
Adly d0 d1 line_delay
Aout [d1] [l15x] line_out
Rout l15x l15 100

* phase detector, start control and pump input loads
Xpfd tdro tdo clr up upb dn dnb vdd 0 dactap_pfd
Xsc ck start up dn en_line en_ref clr late vdd 0 dactap_startctl
Cup up 0 0.4f
Cupb upb 0 0.4f
Cdn dn 0 0.4f
Cdnb dnb 0 0.4f
Clate late 0 0.2f

.control
set dlist = ( 0.3 0.9 1.1 1.9 2.5 )
set tags = ( d03 d09 d11 d19 d25 )
let wrong = 0
foreach k 1 2 3 4 5
  set d = $dlist[$k]
  set tag = $tags[$k]
  alterparam dline=$d
  reset
  echo "running line delay $d T"
  * 2 ps largest step: the compares here are decided by tens of picoseconds
  tran 0.5p 13.5n 0 2p
  let tend = time[length(time)-1]
  if tend lt 13.49e-9
    echo "error: run stopped at $&tend s"
    quit 1
  end
  * first pump pulse of each trial, and late while the next flush runs
  * A failed meas keeps its old value, so each starts from a sentinel of 1 s.
  let tup1 = 1
  let tdn1 = 1
  let tup2 = 1
  let tdn2 = 1
  meas tran tup1 when v(up)=0.35 rise=1 from=1n
  meas tran tdn1 when v(dn)=0.35 rise=1 from=1n
  meas tran tup2 when v(up)=0.35 rise=1 from=8.5n
  meas tran tdn2 when v(dn)=0.35 rise=1 from=8.5n
  meas tran late1 find v(late) at=6n
  meas tran late2 find v(late) at=13.3n
  let up_first_1 = tup1 lt tdn1
  let up_first_2 = tup2 lt tdn2
  let late_1 = late1 gt 0.35
  let late_2 = late2 gt 0.35
  let expect = $d gt 1
  echo "late_first_trial_$tag = $&late_1"
  echo "late_second_trial_$tag = $&late_2"
  echo "up_first_first_trial_$tag = $&up_first_1"
  echo "up_first_second_trial_$tag = $&up_first_2"
  let missing = (tup1 ge 1) + (tdn1 ge 1) + (tup2 ge 1) + (tdn2 ge 1)
  let wrong = wrong + missing + (late_1 ne expect) + (late_2 ne expect) + (up_first_1 ne expect) + (up_first_2 ne expect)
end
echo "start_errors = $&wrong"
.endc
.end
