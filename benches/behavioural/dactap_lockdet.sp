* behavioural lock detector
.subckt dactap_lockdet ck ref up dn inwin ckok vdd vss
Aa [up dn ck] [dup ddn dck] bhv_adc
Azero zero bhv_zero
Awu dup dupw bhv_window
Awd ddn ddnw bhv_window
Afu dup dupw zero zero wu wun bhv_ff
Afd ddn ddnw zero zero wd wdn bhv_ff
Ain [wu wd] win bhv_nor
Acd dck dckd bhv_pulse
Ax [dck dckd] edge bhv_xor
Ao [win edge] [inwin edgea] bhv_dac
* clock presence, an RC ramp toward vdd that every ck edge empties
Rchg vdd ramp 1meg
Cr ramp vss 3f
Bdis ramp vss i = 2m*v(ramp)*bhv_hi(v(edgea))
Bok ckok vss v = v(vdd)*(1 - bhv_hi(v(ramp)))
.ends dactap_lockdet
