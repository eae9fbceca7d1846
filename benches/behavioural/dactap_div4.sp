* behavioural divide by four
.subckt dactap_div4 ck rst ck4 vdd vss
Aa [ck rst] [dck drst] bhv_adc
Azero zero bhv_zero
Af1 q2n dck zero drst q1 q1n bhv_ff
Af2 q1 dck zero drst q2 q2n bhv_ff
Ao [q1] [ck4] bhv_dac
.ends dactap_div4
