* dactap phase detector
.subckt dactap_pfd ref fb clr up upb dn dnb vdd vss

* Every l=20n device is three times its first size, as single-fin instances, so that the
* detector's offset, which a die's mismatch adds to the static error, averages over the fins.
* At ss, code 3 and 0.15 V the ten dies' offsets from the nominal die reached 4.8 ps with whole
* devices of two and three fins, 2.5 ps split at the same size and 1.3 ps at three times the
* size (20 mV a fin); the two input stacks carry the largest share.

* reference flip-flop
Nupa_01 ua rst vdd vdd pmos_lvt l=20n nfin=1
Nupa_02 ua rst vdd vdd pmos_lvt l=20n nfin=1
Nupa_03 ua rst vdd vdd pmos_lvt l=20n nfin=1
Nupa_04 ua rst vdd vdd pmos_lvt l=20n nfin=1
Nupa_05 ua rst vdd vdd pmos_lvt l=20n nfin=1
Nupa_06 ua rst vdd vdd pmos_lvt l=20n nfin=1
Nupb_01 ux ref ua vdd pmos_lvt l=20n nfin=1
Nupb_02 ux ref ua vdd pmos_lvt l=20n nfin=1
Nupb_03 ux ref ua vdd pmos_lvt l=20n nfin=1
Nupb_04 ux ref ua vdd pmos_lvt l=20n nfin=1
Nupb_05 ux ref ua vdd pmos_lvt l=20n nfin=1
Nupb_06 ux ref ua vdd pmos_lvt l=20n nfin=1
Nuna_01 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_02 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_03 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_04 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_05 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_06 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_07 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_08 ux rst vss vss nmos_lvt l=20n nfin=1
Nuna_09 ux rst vss vss nmos_lvt l=20n nfin=1
Nupc_01 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_02 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_03 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_04 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_05 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_06 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_07 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_08 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nupc_09 uy ux vdd vdd pmos_lvt l=20n nfin=1
Nunb_01 uy ux us vss nmos_lvt l=20n nfin=1
Nunb_02 uy ux us vss nmos_lvt l=20n nfin=1
Nunb_03 uy ux us vss nmos_lvt l=20n nfin=1
Nunb_04 uy ux us vss nmos_lvt l=20n nfin=1
Nunb_05 uy ux us vss nmos_lvt l=20n nfin=1
Nunb_06 uy ux us vss nmos_lvt l=20n nfin=1
Nunc_01 us ref vss vss nmos_lvt l=20n nfin=1
Nunc_02 us ref vss vss nmos_lvt l=20n nfin=1
Nunc_03 us ref vss vss nmos_lvt l=20n nfin=1
Nunc_04 us ref vss vss nmos_lvt l=20n nfin=1
Nunc_05 us ref vss vss nmos_lvt l=20n nfin=1
Nunc_06 us ref vss vss nmos_lvt l=20n nfin=1

* hold uy high between edges
* The keeper holds uy at the rail while ref rests low, as during a flush. Without it, leakage
* pulls uy about 80 mV down at ss and 125 C. It is weak (l=40n, one fin) so that the ref stack wins.
Nupk uy uz vdd vdd pmos_lvt l=40n nfin=1

* hold uy low once set
* A weak pull-down keeper makes the set state static too, so the operating point is defined
* with the clocks stopped. The l=20n pull-up of the reset path overrides it.
Nunk uy uz vss vss nmos_lvt l=40n nfin=1

* up and upb
* upb passes two inverters and up a transmission gate and one inverter, so both see two stages.
* The gate's pmos has twice the fins of its nmos to align the rising and falling crossings.
Nupd_01 uz uy vdd vdd pmos_lvt l=20n nfin=1
Nupd_02 uz uy vdd vdd pmos_lvt l=20n nfin=1
Nupd_03 uz uy vdd vdd pmos_lvt l=20n nfin=1
Nupd_04 uz uy vdd vdd pmos_lvt l=20n nfin=1
Nupd_05 uz uy vdd vdd pmos_lvt l=20n nfin=1
Nupd_06 uz uy vdd vdd pmos_lvt l=20n nfin=1
Nund_01 uz uy vss vss nmos_lvt l=20n nfin=1
Nund_02 uz uy vss vss nmos_lvt l=20n nfin=1
Nund_03 uz uy vss vss nmos_lvt l=20n nfin=1
Nund_04 uz uy vss vss nmos_lvt l=20n nfin=1
Nund_05 uz uy vss vss nmos_lvt l=20n nfin=1
Nund_06 uz uy vss vss nmos_lvt l=20n nfin=1
Nunt_01 ut vdd uy vss nmos_lvt l=20n nfin=1
Nunt_02 ut vdd uy vss nmos_lvt l=20n nfin=1
Nunt_03 ut vdd uy vss nmos_lvt l=20n nfin=1
Nupt_01 ut vss uy vdd pmos_lvt l=20n nfin=1
Nupt_02 ut vss uy vdd pmos_lvt l=20n nfin=1
Nupt_03 ut vss uy vdd pmos_lvt l=20n nfin=1
Nupt_04 ut vss uy vdd pmos_lvt l=20n nfin=1
Nupt_05 ut vss uy vdd pmos_lvt l=20n nfin=1
Nupt_06 ut vss uy vdd pmos_lvt l=20n nfin=1
Nupe_01 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_02 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_03 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_04 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_05 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_06 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_07 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_08 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nupe_09 upb uz vdd vdd pmos_lvt l=20n nfin=1
Nune_01 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_02 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_03 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_04 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_05 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_06 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_07 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_08 upb uz vss vss nmos_lvt l=20n nfin=1
Nune_09 upb uz vss vss nmos_lvt l=20n nfin=1
Nupf_01 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_02 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_03 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_04 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_05 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_06 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_07 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_08 up ut vdd vdd pmos_lvt l=20n nfin=1
Nupf_09 up ut vdd vdd pmos_lvt l=20n nfin=1
Nunf_01 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_02 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_03 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_04 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_05 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_06 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_07 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_08 up ut vss vss nmos_lvt l=20n nfin=1
Nunf_09 up ut vss vss nmos_lvt l=20n nfin=1

* feedback flip-flop
Ndpa_01 da rst vdd vdd pmos_lvt l=20n nfin=1
Ndpa_02 da rst vdd vdd pmos_lvt l=20n nfin=1
Ndpa_03 da rst vdd vdd pmos_lvt l=20n nfin=1
Ndpa_04 da rst vdd vdd pmos_lvt l=20n nfin=1
Ndpa_05 da rst vdd vdd pmos_lvt l=20n nfin=1
Ndpa_06 da rst vdd vdd pmos_lvt l=20n nfin=1
Ndpb_01 dx fb da vdd pmos_lvt l=20n nfin=1
Ndpb_02 dx fb da vdd pmos_lvt l=20n nfin=1
Ndpb_03 dx fb da vdd pmos_lvt l=20n nfin=1
Ndpb_04 dx fb da vdd pmos_lvt l=20n nfin=1
Ndpb_05 dx fb da vdd pmos_lvt l=20n nfin=1
Ndpb_06 dx fb da vdd pmos_lvt l=20n nfin=1
Ndna_01 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_02 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_03 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_04 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_05 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_06 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_07 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_08 dx rst vss vss nmos_lvt l=20n nfin=1
Ndna_09 dx rst vss vss nmos_lvt l=20n nfin=1
Ndpc_01 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_02 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_03 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_04 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_05 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_06 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_07 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_08 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndpc_09 dy dx vdd vdd pmos_lvt l=20n nfin=1
Ndnb_01 dy dx ds vss nmos_lvt l=20n nfin=1
Ndnb_02 dy dx ds vss nmos_lvt l=20n nfin=1
Ndnb_03 dy dx ds vss nmos_lvt l=20n nfin=1
Ndnb_04 dy dx ds vss nmos_lvt l=20n nfin=1
Ndnb_05 dy dx ds vss nmos_lvt l=20n nfin=1
Ndnb_06 dy dx ds vss nmos_lvt l=20n nfin=1
Ndnc_01 ds fb vss vss nmos_lvt l=20n nfin=1
Ndnc_02 ds fb vss vss nmos_lvt l=20n nfin=1
Ndnc_03 ds fb vss vss nmos_lvt l=20n nfin=1
Ndnc_04 ds fb vss vss nmos_lvt l=20n nfin=1
Ndnc_05 ds fb vss vss nmos_lvt l=20n nfin=1
Ndnc_06 ds fb vss vss nmos_lvt l=20n nfin=1

* hold dy high between edges
Ndpk dy dz vdd vdd pmos_lvt l=40n nfin=1
Ndnk dy dz vss vss nmos_lvt l=40n nfin=1

* dn and dnb
Ndpd_01 dz dy vdd vdd pmos_lvt l=20n nfin=1
Ndpd_02 dz dy vdd vdd pmos_lvt l=20n nfin=1
Ndpd_03 dz dy vdd vdd pmos_lvt l=20n nfin=1
Ndpd_04 dz dy vdd vdd pmos_lvt l=20n nfin=1
Ndpd_05 dz dy vdd vdd pmos_lvt l=20n nfin=1
Ndpd_06 dz dy vdd vdd pmos_lvt l=20n nfin=1
Ndnd_01 dz dy vss vss nmos_lvt l=20n nfin=1
Ndnd_02 dz dy vss vss nmos_lvt l=20n nfin=1
Ndnd_03 dz dy vss vss nmos_lvt l=20n nfin=1
Ndnd_04 dz dy vss vss nmos_lvt l=20n nfin=1
Ndnd_05 dz dy vss vss nmos_lvt l=20n nfin=1
Ndnd_06 dz dy vss vss nmos_lvt l=20n nfin=1
Ndnt_01 dt vdd dy vss nmos_lvt l=20n nfin=1
Ndnt_02 dt vdd dy vss nmos_lvt l=20n nfin=1
Ndnt_03 dt vdd dy vss nmos_lvt l=20n nfin=1
Ndpt_01 dt vss dy vdd pmos_lvt l=20n nfin=1
Ndpt_02 dt vss dy vdd pmos_lvt l=20n nfin=1
Ndpt_03 dt vss dy vdd pmos_lvt l=20n nfin=1
Ndpt_04 dt vss dy vdd pmos_lvt l=20n nfin=1
Ndpt_05 dt vss dy vdd pmos_lvt l=20n nfin=1
Ndpt_06 dt vss dy vdd pmos_lvt l=20n nfin=1
Ndpe_01 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_02 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_03 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_04 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_05 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_06 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_07 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_08 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndpe_09 dnb dz vdd vdd pmos_lvt l=20n nfin=1
Ndne_01 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_02 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_03 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_04 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_05 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_06 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_07 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_08 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndne_09 dnb dz vss vss nmos_lvt l=20n nfin=1
Ndpf_01 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_02 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_03 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_04 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_05 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_06 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_07 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_08 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndpf_09 dn dt vdd vdd pmos_lvt l=20n nfin=1
Ndnf_01 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_02 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_03 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_04 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_05 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_06 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_07 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_08 dn dt vss vss nmos_lvt l=20n nfin=1
Ndnf_09 dn dt vss vss nmos_lvt l=20n nfin=1

* reset when both are set
* Nine fins on the rn stack, the rst pull-up and the ux, dx, uy, dy drivers set the pulse. At
* three times their first size the outputs drive the pump's gates faster, and the aligned pulse
* at ss is 26 ps against 33 ps before (block bench), with the gain still 1.05 at +-5 ps.
* The loop closes through up and dn, so both reach full swing first.
Nrpa_01 rn up vdd vdd pmos_lvt l=20n nfin=1
Nrpa_02 rn up vdd vdd pmos_lvt l=20n nfin=1
Nrpa_03 rn up vdd vdd pmos_lvt l=20n nfin=1
Nrpa_04 rn up vdd vdd pmos_lvt l=20n nfin=1
Nrpa_05 rn up vdd vdd pmos_lvt l=20n nfin=1
Nrpa_06 rn up vdd vdd pmos_lvt l=20n nfin=1
Nrpb_01 rn dn vdd vdd pmos_lvt l=20n nfin=1
Nrpb_02 rn dn vdd vdd pmos_lvt l=20n nfin=1
Nrpb_03 rn dn vdd vdd pmos_lvt l=20n nfin=1
Nrpb_04 rn dn vdd vdd pmos_lvt l=20n nfin=1
Nrpb_05 rn dn vdd vdd pmos_lvt l=20n nfin=1
Nrpb_06 rn dn vdd vdd pmos_lvt l=20n nfin=1
Nrna_01 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_02 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_03 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_04 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_05 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_06 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_07 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_08 rn up rm vss nmos_lvt l=20n nfin=1
Nrna_09 rn up rm vss nmos_lvt l=20n nfin=1
Nrnb_01 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_02 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_03 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_04 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_05 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_06 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_07 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_08 rm dn vss vss nmos_lvt l=20n nfin=1
Nrnb_09 rm dn vss vss nmos_lvt l=20n nfin=1

* merge clear into reset
Ncpa_01 cb clr vdd vdd pmos_lvt l=20n nfin=1
Ncpa_02 cb clr vdd vdd pmos_lvt l=20n nfin=1
Ncpa_03 cb clr vdd vdd pmos_lvt l=20n nfin=1
Ncpa_04 cb clr vdd vdd pmos_lvt l=20n nfin=1
Ncpa_05 cb clr vdd vdd pmos_lvt l=20n nfin=1
Ncpa_06 cb clr vdd vdd pmos_lvt l=20n nfin=1
Ncna_01 cb clr vss vss nmos_lvt l=20n nfin=1
Ncna_02 cb clr vss vss nmos_lvt l=20n nfin=1
Ncna_03 cb clr vss vss nmos_lvt l=20n nfin=1
Ncna_04 cb clr vss vss nmos_lvt l=20n nfin=1
Ncna_05 cb clr vss vss nmos_lvt l=20n nfin=1
Ncna_06 cb clr vss vss nmos_lvt l=20n nfin=1
Nrpc_01 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_02 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_03 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_04 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_05 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_06 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_07 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_08 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpc_09 rst rn vdd vdd pmos_lvt l=20n nfin=1
Nrpd_01 rst cb vdd vdd pmos_lvt l=20n nfin=1
Nrpd_02 rst cb vdd vdd pmos_lvt l=20n nfin=1
Nrpd_03 rst cb vdd vdd pmos_lvt l=20n nfin=1
Nrpd_04 rst cb vdd vdd pmos_lvt l=20n nfin=1
Nrpd_05 rst cb vdd vdd pmos_lvt l=20n nfin=1
Nrpd_06 rst cb vdd vdd pmos_lvt l=20n nfin=1
Nrnc_01 rst rn rk vss nmos_lvt l=20n nfin=1
Nrnc_02 rst rn rk vss nmos_lvt l=20n nfin=1
Nrnc_03 rst rn rk vss nmos_lvt l=20n nfin=1
Nrnc_04 rst rn rk vss nmos_lvt l=20n nfin=1
Nrnc_05 rst rn rk vss nmos_lvt l=20n nfin=1
Nrnc_06 rst rn rk vss nmos_lvt l=20n nfin=1
Nrnd_01 rk cb vss vss nmos_lvt l=20n nfin=1
Nrnd_02 rk cb vss vss nmos_lvt l=20n nfin=1
Nrnd_03 rk cb vss vss nmos_lvt l=20n nfin=1
Nrnd_04 rk cb vss vss nmos_lvt l=20n nfin=1
Nrnd_05 rk cb vss vss nmos_lvt l=20n nfin=1
Nrnd_06 rk cb vss vss nmos_lvt l=20n nfin=1

* wire load
Cwua ua vss {cwire}
Cwux ux vss {cwire}
Cwuy uy vss {cwire}
Cwus us vss {cwire}
Cwuz uz vss {cwire}
Cwut ut vss {cwire}
Cwup up vss {cwire}
Cwub upb vss {cwire}
Cwda da vss {cwire}
Cwdx dx vss {cwire}
Cwdy dy vss {cwire}
Cwds ds vss {cwire}
Cwdz dz vss {cwire}
Cwdt dt vss {cwire}
Cwdn dn vss {cwire}
Cwdb dnb vss {cwire}
Cwrn rn vss {cwire}
Cwrm rm vss {cwire}
Cwcb cb vss {cwire}
Cwrs rst vss {cwire}
Cwrk rk vss {cwire}
.ends dactap_pfd
