* behavioural phase combiner
.subckt dactap_phgen set rst ph vdd vss
Aa [set rst] [ds dr] bhv_adc
Apd dr drd bhv_pulse
Ain drd drn bhv_inv
Ap [dr drn] rp bhv_and
Aone one bhv_one
Azero zero bhv_zero
Aff one ds zero rp q qn bhv_ff
Ao [q] [ph] bhv_dac
.ends dactap_phgen
