* behavioural phase-frequency detector
.subckt dactap_pfd ref fb clr up upb dn dnb vdd vss
Aa [ref fb clr] [dref dfb dclr] bhv_adc
Aone one bhv_one
Azero zero bhv_zero
Afu one dref zero rst qu qub bhv_ff
Afd one dfb zero rst qd qdb bhv_ff
Aboth [qu qd] both bhv_and
Adel both bothd bhv_reset
Ar [bothd dclr] rst bhv_or
Ao [qu qub qd qdb] [up upb dn dnb] bhv_dac
.ends dactap_pfd
