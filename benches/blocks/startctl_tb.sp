* dactap start control testbench
.include header.spice
.include cells.spice

.param per=416.6667p tr=17p

* supplies, block apart from its loads
Vblock vddb 0 {vdd}
Vload vddl 0 {vdd}

* clock, 50 percent duty, rising edges centred on k*per+tr/2
Vck cksrc 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})
Rck cksrc ck 150
Cck ck 0 {cwire}

* start from the logic, two trials at unrelated phases of ck
Vstart startsrc 0 PWL(0 0
+ {6.2*per-tr/2} 0 {6.2*per+tr/2} {vdd}
+ {13.2*per-tr/2} {vdd} {13.2*per+tr/2} 0
+ {17.85*per-tr/2} 0 {17.85*per+tr/2} {vdd}
+ {25.3*per-tr/2} {vdd} {25.3*per+tr/2} 0)
Rstart startsrc start 150
Cstart start 0 {cwire}

* PFD stand-in, up
* Trial 1 leads with up at reference edge 8, trial 2 leads with dn before reference edge 20.
* Later pulses of either sign must leave late alone, as must the up pulse during the flush.
Vup upsrc 0 PWL(0 0
+ {8*per+30p-tr/2} 0 {8*per+30p+tr/2} {vdd} {8*per+115p-tr/2} {vdd} {8*per+115p+tr/2} 0
+ {9*per+45p-tr/2} 0 {9*per+45p+tr/2} {vdd} {9*per+80p-tr/2} {vdd} {9*per+80p+tr/2} 0
+ {10*per+30p-tr/2} 0 {10*per+30p+tr/2} {vdd} {10*per+95p-tr/2} {vdd} {10*per+95p+tr/2} 0
+ {15.3*per-tr/2} 0 {15.3*per+tr/2} {vdd} {15.3*per+60p-tr/2} {vdd} {15.3*per+60p+tr/2} 0
+ {20*per+30p-tr/2} 0 {20*per+30p+tr/2} {vdd} {20*per+65p-tr/2} {vdd} {20*per+65p+tr/2} 0
+ {21*per+30p-tr/2} 0 {21*per+30p+tr/2} {vdd} {21*per+95p-tr/2} {vdd} {21*per+95p+tr/2} 0
+ {22*per+30p-tr/2} 0 {22*per+30p+tr/2} {vdd} {22*per+95p-tr/2} {vdd} {22*per+95p+tr/2} 0)
Rup upsrc up 150
Cup up 0 {cwire}

* PFD stand-in, dn
* The first two pulses come before release 1 and must not decide it.
Vdn dnsrc 0 PWL(0 0
+ {2.3*per-tr/2} 0 {2.3*per+tr/2} {vdd} {2.3*per+60p-tr/2} {vdd} {2.3*per+60p+tr/2} 0
+ {4.3*per-tr/2} 0 {4.3*per+tr/2} {vdd} {4.3*per+60p-tr/2} {vdd} {4.3*per+60p+tr/2} 0
+ {8*per+80p-tr/2} 0 {8*per+80p+tr/2} {vdd} {8*per+115p-tr/2} {vdd} {8*per+115p+tr/2} 0
+ {9*per+20p-tr/2} 0 {9*per+20p+tr/2} {vdd} {9*per+80p-tr/2} {vdd} {9*per+80p+tr/2} 0
+ {10*per+60p-tr/2} 0 {10*per+60p+tr/2} {vdd} {10*per+95p-tr/2} {vdd} {10*per+95p+tr/2} 0
+ {16.3*per-tr/2} 0 {16.3*per+tr/2} {vdd} {16.3*per+60p-tr/2} {vdd} {16.3*per+60p+tr/2} 0
+ {19.45*per-tr/2} 0 {19.45*per+tr/2} {vdd} {20*per+65p-tr/2} {vdd} {20*per+65p+tr/2} 0
+ {21*per+60p-tr/2} 0 {21*per+60p+tr/2} {vdd} {21*per+95p-tr/2} {vdd} {21*per+95p+tr/2} 0
+ {22*per+60p-tr/2} 0 {22*per+60p+tr/2} {vdd} {22*per+95p-tr/2} {vdd} {22*per+95p+tr/2} 0)
Rdn dnsrc dn 150
Cdn dn 0 {cwire}

* block under test
Xstart ck start up dn en_line en_ref clr late vddb 0 dactap_startctl

* inbuf gates on each enable, 4 fins
Nlp1 gl en_line vddl vddl pmos_lvt l=20n nfin=2
Nln1 gl en_line 0 0 nmos_lvt l=20n nfin=2
Nrp1 gr en_ref vddl vddl pmos_lvt l=20n nfin=2
Nrn1 gr en_ref 0 0 nmos_lvt l=20n nfin=2

* PFD clear gates, 8 fins
Ncp1 gc clr vddl vddl pmos_lvt l=20n nfin=4
Ncn1 gc clr 0 0 nmos_lvt l=20n nfin=4

* synchronizer gate on late, 2 fins
Nsp1 gs late vddl vddl pmos_lvt l=20n nfin=1
Nsn1 gs late 0 0 nmos_lvt l=20n nfin=1

Cgl gl 0 {cwire}
Cgr gr 0 {cwire}
Cgc gc 0 {cwire}
Cgs gs 0 {cwire}

.options method=trap

.control
set tag = ""
foreach period 416.6667e-12 625e-12
  alterparam per=$period
  reset
  let tstop = 28*$period
  echo "running ck period $period s to $&tstop s"
  tran 1p $&tstop 0 1p
  let per = $period
  let tstop = 28*per

  * check that the run reached its stop time
  let tend = time[length(time)-1]
  let reached = tend ge 0.999*tstop
  echo "reached_stop$tag = $&reached"

  meas tran vsup FIND v(vddb) AT=1n
  let half = vsup/2

  * release 1 on the ck fall at 6.5 periods
  let td1 = 6.3*per
  let td2 = 7.3*per
  meas tran line1 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(en_line) VAL=$&half TD=$&td1 RISE=1
  meas tran clrf1 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(clr) VAL=$&half TD=$&td1 FALL=1
  meas tran ref1 TRIG v(ck) VAL=$&half TD=$&td2 FALL=1 TARG v(en_ref) VAL=$&half TD=$&td1 RISE=1
  meas tran gap1 TRIG v(en_line) VAL=$&half TD=$&td1 RISE=1 TARG v(en_ref) VAL=$&half TD=$&td1 RISE=1

  * release 2 on the ck fall at 18.5 periods
  let td1 = 18.3*per
  let td2 = 19.3*per
  meas tran line2 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(en_line) VAL=$&half TD=$&td1 RISE=1
  meas tran clrf2 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(clr) VAL=$&half TD=$&td1 FALL=1
  meas tran ref2 TRIG v(ck) VAL=$&half TD=$&td2 FALL=1 TARG v(en_ref) VAL=$&half TD=$&td1 RISE=1
  meas tran gap2 TRIG v(en_line) VAL=$&half TD=$&td1 RISE=1 TARG v(en_ref) VAL=$&half TD=$&td1 RISE=1

  * end of the internal clear window after the ck rise at 7 periods
  let td1 = 6.8*per
  meas tran wend1 TRIG v(ck) VAL=$&half TD=$&td1 RISE=1 TARG v(xstart.clear) VAL=$&half TD=$&td1 FALL=1
  let td1 = 18.8*per
  meas tran wend2 TRIG v(ck) VAL=$&half TD=$&td1 RISE=1 TARG v(xstart.clear) VAL=$&half TD=$&td1 FALL=1

  * disables on the ck falls at 13.5 and 25.5 periods
  let td1 = 13.3*per
  meas tran offl1 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(en_line) VAL=$&half TD=$&td1 FALL=1
  meas tran offr1 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(en_ref) VAL=$&half TD=$&td1 FALL=1
  meas tran clrr1 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(clr) VAL=$&half TD=$&td1 RISE=1
  let td1 = 25.3*per
  meas tran offl2 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(en_line) VAL=$&half TD=$&td1 FALL=1
  meas tran offr2 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(en_ref) VAL=$&half TD=$&td1 FALL=1
  meas tran clrr2 TRIG v(ck) VAL=$&half TD=$&td1 FALL=1 TARG v(clr) VAL=$&half TD=$&td1 RISE=1

  * sample late after each decision, through the flush and just after release 2
  let ta = 12*per
  meas tran vlate1 FIND v(late) AT=$&ta
  let ta = 18.3*per
  meas tran vhold FIND v(late) AT=$&ta
  let ta = 18.9*per
  meas tran vclear FIND v(late) AT=$&ta
  let ta = 24*per
  meas tran vlate2 FIND v(late) AT=$&ta

  * sample the enables in the middle of each state
  let ta = 5*per
  meas tran vl0 FIND v(en_line) AT=$&ta
  meas tran vr0 FIND v(en_ref) AT=$&ta
  meas tran vc0 FIND v(clr) AT=$&ta
  let ta = 12*per
  meas tran vl1 FIND v(en_line) AT=$&ta
  meas tran vr1 FIND v(en_ref) AT=$&ta
  meas tran vc1 FIND v(clr) AT=$&ta

  * average supply over two tracking periods
  let ta = 11*per
  let tb = 13*per
  meas tran iblock AVG i(vblock) FROM=$&ta TO=$&tb

  let t_en_line_ps = 1e12*max(line1, line2)
  let t_clr_fall_ps = 1e12*max(clrf1, clrf2)
  let t_en_ref_ps = 1e12*max(ref1, ref2)
  let t_en_ref_minus_en_line_ps = 1e12*min(gap1, gap2)
  let t_disable_ps = 1e12*max(max(offl1, offr1), max(offl2, offr2))
  let t_disable_skew_ps = 1e12*max(abs(offl1-offr1), abs(offl2-offr2))
  let t_clr_rise_ps = 1e12*max(clrr1, clrr2)
  let t_window_end_ps = 1e12*max(wend1, wend2)
  let late_up_first = vlate1 gt half
  let late_held_in_flush = vhold gt half
  let late_after_release = vclear gt half
  let late_dn_first = vlate2 gt half
  let idle_state_ok = (vl0 lt half) and (vr0 lt half) and (vc0 gt half)
  let tracking_state_ok = (vl1 gt half) and (vr1 gt half) and (vc1 lt half)
  let power_uw = -1e6*iblock*vsup

  echo "t_en_line_ps$tag = $&t_en_line_ps"
  echo "t_clr_fall_ps$tag = $&t_clr_fall_ps"
  echo "t_en_ref_ps$tag = $&t_en_ref_ps"
  echo "t_en_ref_minus_en_line_ps$tag = $&t_en_ref_minus_en_line_ps"
  echo "t_disable_ps$tag = $&t_disable_ps"
  echo "t_disable_skew_ps$tag = $&t_disable_skew_ps"
  echo "t_clr_rise_ps$tag = $&t_clr_rise_ps"
  echo "t_window_end_ps$tag = $&t_window_end_ps"
  echo "late_up_first$tag = $&late_up_first"
  echo "late_held_in_flush$tag = $&late_held_in_flush"
  echo "late_after_release$tag = $&late_after_release"
  echo "late_dn_first$tag = $&late_dn_first"
  echo "idle_state_ok$tag = $&idle_state_ok"
  echo "tracking_state_ok$tag = $&tracking_state_ok"
  echo "power_uw$tag = $&power_uw"
  set tag = _1g6
end
.endc

.end
