* dactap delay-locked loop
.subckt dactap_core ck start bias_en pump_en park fast slow i0 i1 b0 b1 b2 div_rst
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ck4 late inwin ckok vctrl vdd vss

* bias and control current
Xbias bias_en vbn vdd vss dactap_bias
Xvtoi vctrl vbn vpb vdd vss dactap_vtoi

* input receiver and delay line
Xin ck en_line en_ref lin ref vdd vss dactap_inbuf
Xline lin ref vpb b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 fb refd vdd vss dactap_vcdl

* phase detector and pump
Xpfd refd fb clr up upb dn dnb vdd vss dactap_pfd
Xcp up upb dn dnb vbn i0 i1 pump_en park fast slow vctrl vdd vss dactap_cp

* control capacitor, the loop's single pole
* 0.35 pF keeps the pump's noise term near 150 fs at a fixed gain per cycle, because that
* term falls with the capacitor and not with the current; the pump currents scale with it.
Cctrl vctrl vss {0.35p*cfac}

* start, lock and clock presence
Xsc ck start up dn en_line en_ref clr late vdd vss dactap_startctl
Xld ck refd up dn inwin ckok vdd vss dactap_lockdet

* logic clock
Xdiv ck div_rst ck4 vdd vss dactap_div4
.ends dactap_core
