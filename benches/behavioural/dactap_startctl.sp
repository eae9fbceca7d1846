* behavioural start control
.subckt dactap_startctl ck start up dn en_line en_ref clr late vdd vss
Aa [ck start up dn] [dck dstart dup ddn] bhv_adc
Aone one bhv_one
Azero zero bhv_zero
Ackn dck dckn bhv_inv
As1 dstart dckn zero zero s1 s1n bhv_ff
As2 s1 dckn zero zero s2 s2n bhv_ff
As3 s2 dckn zero zero s3 s3n bhv_ff
Aer [s2 s3] eref bhv_and
* release pulse clears the first-compare latches; they hold through the flush
Ard s2 s2d bhv_pulse
Ardn s2d s2dn bhv_inv
Arp [s2 s2dn] rel bhv_and
Aud one dup zero rel uq uqn bhv_ff
Add uqn ddn zero rel dq dqn bhv_ff
Alt one dup zero latr lq lqn bhv_ff
Alr [rel dq] latr bhv_or
Ao [s2 eref s2n lq] [en_line en_ref clr late] bhv_dac
.ends dactap_startctl
