* dactap charge pump
.subckt dactap_cp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd vss

* enable and code inverters
Nie1 enb en vss vss nmos_lvt l=20n nfin=2
Nie2 enb en vdd vdd pmos_lvt l=20n nfin=2
Ni01 i0b i0 vss vss nmos_lvt l=20n nfin=1
Ni02 i0b i0 vdd vdd pmos_lvt l=20n nfin=1
Ni11 i1b i1 vss vss nmos_lvt l=20n nfin=1
Ni12 i1b i1 vdd vdd pmos_lvt l=20n nfin=1

* up to vctrl, nand of up and upen
* The gates on the up side pull down hard and those on the down side pull up hard,
* so each switch pair makes before it breaks and sp and sn never float.
Ngv1 gpv up xpv vss nmos_lvt l=20n nfin=3
Ngv2 xpv upen vss vss nmos_lvt l=20n nfin=6
Ngv3 gpv up vdd vdd pmos_lvt l=20n nfin=1
Ngv4 gpv upen vdd vdd pmos_lvt l=20n nfin=1

* up to dummy, nor of upb and upenb
Ngd1 gpd upb vss vss nmos_lvt l=20n nfin=3
Ngd2 gpd upenb vss vss nmos_lvt l=20n nfin=3
Ngd3 gpd upb xpd vdd pmos_lvt l=20n nfin=1
Ngd4 xpd upenb vdd vdd pmos_lvt l=20n nfin=2

* down from vctrl, nor of dnb and dnenb
Nhv1 gnv dnb vss vss nmos_lvt l=20n nfin=1
Nhv2 gnv dnenb vss vss nmos_lvt l=20n nfin=1
Nhv3 gnv dnb xnv vdd pmos_lvt l=20n nfin=3
Nhv4 xnv dnenb vdd vdd pmos_lvt l=20n nfin=6

* down from dummy, nand of dn and dnen
Nhd1 gnm dn xnm vss nmos_lvt l=20n nfin=1
Nhd2 xnm dnen vss vss nmos_lvt l=20n nfin=2
Nhd3 gnm dn vdd vdd pmos_lvt l=20n nfin=3
Nhd4 gnm dnen vdd vdd pmos_lvt l=20n nfin=3

* up cap, input buffers
* One fin each holds every pulse input at 6 gate fins. upc is high while up is.
Nuin upi up vss vss nmos_lvt l=20n nfin=1
Nuip upi up vdd vdd pmos_lvt l=20n nfin=1
Nucn upc upb vss vss nmos_lvt l=20n nfin=1
Nucp upc upb vdd vdd pmos_lvt l=20n nfin=1

* up cap, delay chain
* Each l=20n stage drives an l=160n inverter, so most of its delay is gate charge. The cap then
* grows 1.29 times from tt to ss, close to the PFD's reset pulse, where plain l=40n stages gave
* 1.38. The last load is l=80n, which trims the cap to 65 ps at tt, the least that still passes
* a 60 ps pulse within 0.5%.
Nuc1n uc1 upi vss vss nmos_lvt l=20n nfin=1
Nuc1p uc1 upi vdd vdd pmos_lvt l=20n nfin=1
Nuc1m ucl1 uc1 vss vss nmos_lvt l=160n nfin=1
Nuc1q ucl1 uc1 vdd vdd pmos_lvt l=160n nfin=1
Nuc2n uc2 uc1 vss vss nmos_lvt l=20n nfin=1
Nuc2p uc2 uc1 vdd vdd pmos_lvt l=20n nfin=1
Nuc2m ucl2 uc2 vss vss nmos_lvt l=160n nfin=1
Nuc2q ucl2 uc2 vdd vdd pmos_lvt l=160n nfin=1
Nuc3n uc3 uc2 vss vss nmos_lvt l=20n nfin=1
Nuc3p uc3 uc2 vdd vdd pmos_lvt l=20n nfin=1
Nuc3m ucl3 uc3 vss vss nmos_lvt l=160n nfin=1
Nuc3q ucl3 uc3 vdd vdd pmos_lvt l=160n nfin=1
Nuc4n uc4 uc3 vss vss nmos_lvt l=20n nfin=1
Nuc4p uc4 uc3 vdd vdd pmos_lvt l=20n nfin=1
Nuc4m ucl4 uc4 vss vss nmos_lvt l=160n nfin=1
Nuc4q ucl4 uc4 vdd vdd pmos_lvt l=160n nfin=1
Nuc5n upd uc4 vss vss nmos_lvt l=20n nfin=1
Nuc5p upd uc4 vdd vdd pmos_lvt l=20n nfin=1
Nuc5m ucl5 upd vss vss nmos_lvt l=80n nfin=1
Nuc5q ucl5 upd vdd vdd pmos_lvt l=80n nfin=1

* up cut, only while up is still high
* upc in the stack stops the chain's delayed copy from touching a pulse that has already ended,
* so pulses shorter than the cap pass as before. Two fins keep the cut's edges sharp.
Nuk1 upkb upd xuk vss nmos_lvt l=20n nfin=2
Nuk2 xuk upc vss vss nmos_lvt l=20n nfin=2
Nuk3 upkb upd vdd vdd pmos_lvt l=20n nfin=2
Nuk4 upkb upc vdd vdd pmos_lvt l=20n nfin=2
Nuk5 upk upkb vss vss nmos_lvt l=20n nfin=1
Nuk6 upk upkb vdd vdd pmos_lvt l=20n nfin=1

* up enables, dummy side first
* upenb turns the dummy switch on one inverter before upen turns the vctrl switch off, so the
* pair still makes before it breaks when the cap acts. en and enb move only with the enable.
Nue1 upenb en xue vss nmos_lvt l=20n nfin=2
Nue2 xue upkb vss vss nmos_lvt l=20n nfin=2
Nue3 upenb en vdd vdd pmos_lvt l=20n nfin=1
Nue4 upenb upkb vdd vdd pmos_lvt l=20n nfin=2
Nue5 upen enb vss vss nmos_lvt l=20n nfin=1
Nue6 upen upk vss vss nmos_lvt l=20n nfin=2
Nue7 upen enb yue vdd pmos_lvt l=20n nfin=2
Nue8 yue upk vdd vdd pmos_lvt l=20n nfin=2

* down cap, input buffers
Ndin dni dnb vss vss nmos_lvt l=20n nfin=1
Ndip dni dnb vdd vdd pmos_lvt l=20n nfin=1
Ndcn dnc dn vss vss nmos_lvt l=20n nfin=1
Ndcp dnc dn vdd vdd pmos_lvt l=20n nfin=1

* down cap, delay chain
Ndc1n dc1 dni vss vss nmos_lvt l=20n nfin=1
Ndc1p dc1 dni vdd vdd pmos_lvt l=20n nfin=1
Ndc1m dcl1 dc1 vss vss nmos_lvt l=160n nfin=1
Ndc1q dcl1 dc1 vdd vdd pmos_lvt l=160n nfin=1
Ndc2n dc2 dc1 vss vss nmos_lvt l=20n nfin=1
Ndc2p dc2 dc1 vdd vdd pmos_lvt l=20n nfin=1
Ndc2m dcl2 dc2 vss vss nmos_lvt l=160n nfin=1
Ndc2q dcl2 dc2 vdd vdd pmos_lvt l=160n nfin=1
Ndc3n dc3 dc2 vss vss nmos_lvt l=20n nfin=1
Ndc3p dc3 dc2 vdd vdd pmos_lvt l=20n nfin=1
Ndc3m dcl3 dc3 vss vss nmos_lvt l=160n nfin=1
Ndc3q dcl3 dc3 vdd vdd pmos_lvt l=160n nfin=1
Ndc4n dc4 dc3 vss vss nmos_lvt l=20n nfin=1
Ndc4p dc4 dc3 vdd vdd pmos_lvt l=20n nfin=1
Ndc4m dcl4 dc4 vss vss nmos_lvt l=160n nfin=1
Ndc4q dcl4 dc4 vdd vdd pmos_lvt l=160n nfin=1
Ndc5n dnbd dc4 vss vss nmos_lvt l=20n nfin=1
Ndc5p dnbd dc4 vdd vdd pmos_lvt l=20n nfin=1
Ndc5m dcl5 dnbd vss vss nmos_lvt l=80n nfin=1
Ndc5q dcl5 dnbd vdd vdd pmos_lvt l=80n nfin=1

* down cut, only while dn is still high
Ndk1 dnk dnbd xdk vdd pmos_lvt l=20n nfin=2
Ndk2 xdk dnc vdd vdd pmos_lvt l=20n nfin=2
Ndk3 dnk dnbd vss vss nmos_lvt l=20n nfin=2
Ndk4 dnk dnc vss vss nmos_lvt l=20n nfin=2
Ndk5 dnkb dnk vdd vdd pmos_lvt l=20n nfin=1
Ndk6 dnkb dnk vss vss nmos_lvt l=20n nfin=1

* down enables, dummy side first
Nde1 dnen enb xde vdd pmos_lvt l=20n nfin=2
Nde2 xde dnk vdd vdd pmos_lvt l=20n nfin=2
Nde3 dnen enb vss vss nmos_lvt l=20n nfin=1
Nde4 dnen dnk vss vss nmos_lvt l=20n nfin=2
Nde5 dnenb en vdd vdd pmos_lvt l=20n nfin=1
Nde6 dnenb dnkb vdd vdd pmos_lvt l=20n nfin=2
Nde7 dnenb en yde vss nmos_lvt l=20n nfin=2
Nde8 yde dnkb vss vss nmos_lvt l=20n nfin=2

* code gate switches, sink side
Ncn1 gn0 i0 vbn vss nmos_lvt l=20n nfin=1
Ncn2 gn0 i0b vbn vdd pmos_lvt l=20n nfin=1
Ncn3 gn0 i0b vss vss nmos_lvt l=20n nfin=1
Ncn4 gn1 i1 vbn vss nmos_lvt l=20n nfin=1
Ncn5 gn1 i1b vbn vdd pmos_lvt l=20n nfin=1
Ncn6 gn1 i1b vss vss nmos_lvt l=20n nfin=1

* code gate switches, source side
Ncp1 gp0 i0 vbp vss nmos_lvt l=20n nfin=1
Ncp2 gp0 i0b vbp vdd pmos_lvt l=20n nfin=1
Ncp3 gp0 i0 vdd vdd pmos_lvt l=20n nfin=1
Ncp4 gp1 i1 vbp vss nmos_lvt l=20n nfin=1
Ncp5 gp1 i1b vbp vdd pmos_lvt l=20n nfin=1
Ncp6 gp1 i1 vdd vdd pmos_lvt l=20n nfin=1

* up sources, twice the sink fins to keep headroom at the top of the range
Nsp0 sp vbp vdd vdd pmos_lvt l=40n nfin=16
Nsp1 sp gp0 vdd vdd pmos_lvt l=40n nfin=16
Nsp2 sp gp1 vdd vdd pmos_lvt l=40n nfin=32

* down sinks, 10 uA a pair of fins as in the bias
Nsn0 sn vbn vss vss nmos_lvt l=40n nfin=8
Nsn1 sn gn0 vss vss nmos_lvt l=40n nfin=8
Nsn2 sn gn1 vss vss nmos_lvt l=40n nfin=16

* steering switches
Nwu1 vctrl gpv sp vdd pmos_lvt l=20n nfin=32
Nwu2 dummy gpd sp vdd pmos_lvt l=20n nfin=32
Nwd1 vctrl gnv sn vss nmos_lvt l=20n nfin=32
Nwd2 dummy gnm sn vss nmos_lvt l=20n nfin=32

* complements of the dummy-side switches, on while the pulse is off
* A lone PMOS cannot pull sp down to a low dummy, nor a lone NMOS sn up to a high one, so at
* idle sp sat 129 mV above vctrl at 0.15 V and sn 124 mV below it at 0.55 V, and each pulse
* began by dumping that step into vctrl: the pump balanced from -18 to +25 ps of skew across the
* control range at code 0 (tt). With these it stays within 4.1 ps at code 0 and 2.1 ps at the
* higher codes from 0.15 to 0.45 V.
Nwu2n dummy gpv sp vss nmos_lvt l=20n nfin=32
Nwd2p dummy gnv sn vdd pmos_lvt l=20n nfin=32

* replica branch at a quarter scale
* The amplifier below sets vbp so that this branch balances with rep at vctrl, so up matches down at any vctrl and code.
Nrp0 rsp vbp vdd vdd pmos_lvt l=40n nfin=4
Nrp1 rsp gp0 vdd vdd pmos_lvt l=40n nfin=4
Nrp2 rsp gp1 vdd vdd pmos_lvt l=40n nfin=8
Nrw1 rep vss rsp vdd pmos_lvt l=20n nfin=8
Nrw2 rep vdd rsn vss nmos_lvt l=20n nfin=8
Nrn0 rsn vbn vss vss nmos_lvt l=40n nfin=2
Nrn1 rsn gn0 vss vss nmos_lvt l=40n nfin=2
Nrn2 rsn gn1 vss vss nmos_lvt l=40n nfin=4

* tail bias for the pmos pairs
Ntb1 vbt vbn vss vss nmos_lvt l=40n nfin=1
Ntb2 vbt vbt vdd vdd pmos_lvt l=40n nfin=1

* level shift for the upper half of the range
Nls1 vdd rep rls vss nmos_lvt l=40n nfin=2
Nls2 vdd vctrl cls vss nmos_lvt l=40n nfin=2
Nls3 rls vbn vss vss nmos_lvt l=40n nfin=1
Nls4 cls vbn vss vss nmos_lvt l=40n nfin=1

* replica amplifier input pairs, direct and shifted
* A pmos pair cannot reach the top of the range and an nmos pair cannot pull vbp low there,
* so a second pmos pair takes the inputs shifted down by a gate voltage and both feed one load.
Nat1 at1 vbt vdd vdd pmos_lvt l=40n nfin=1
Nad1 aml vctrl at1 vdd pmos_lvt l=40n nfin=4
Nad2 amr rep at1 vdd pmos_lvt l=40n nfin=4
Nat2 at2 vbt vdd vdd pmos_lvt l=40n nfin=1
Nas1 aml cls at2 vdd pmos_lvt l=40n nfin=4
Nas2 amr rls at2 vdd pmos_lvt l=40n nfin=4

* replica amplifier mirrors and output
Nam1 aml aml vss vss nmos_lvt l=160n nfin=8
Nam2 amr amr vss vss nmos_lvt l=160n nfin=8
Nam3 apl aml vss vss nmos_lvt l=160n nfin=8
Nam4 apl apl vdd vdd pmos_lvt l=160n nfin=4
Nam5 vbp apl vdd vdd pmos_lvt l=160n nfin=4
Nam6 vbp amr vss vss nmos_lvt l=160n nfin=8

* dummy buffer, nmos pair
* Each buffer's tail carries about 120 uA, so the dummy node stays within about 15 mV of
* vctrl while the sources and sinks dump the loop's whole correction into it during
* acquisition. With 10 uA tails it sagged 50 mV below vctrl at ss, and the switches'
* charge sharing then ate three quarters of every correction.
Nbn1 bnm vctrl bnt vss nmos_lvt l=40n nfin=24
Nbn2 dummy dummy bnt vss nmos_lvt l=40n nfin=24
Nbn3 bnm bnm vdd vdd pmos_lvt l=40n nfin=12
Nbn4 dummy bnm vdd vdd pmos_lvt l=40n nfin=12
Nbn5 bnt vbn vss vss nmos_lvt l=40n nfin=24

* dummy buffer, pmos pair
Nbp1 bpm vctrl bpt vdd pmos_lvt l=40n nfin=24
Nbp2 dummy dummy bpt vdd pmos_lvt l=40n nfin=24
Nbp3 bpm bpm vss vss nmos_lvt l=40n nfin=12
Nbp4 dummy bpm vss vss nmos_lvt l=40n nfin=12
Nbp5 bpt vbt vdd vdd pmos_lvt l=40n nfin=24

* loop compensation and dummy hold
Cvbp vbp vss {0.5p*cfac}
Cdum dummy vss {0.1p*cfac}

* park divider, half supply
* Each switch is sized to about an eighth of its resistor, so the ratio holds as the switches move over corners.
Nik1 parkb park vss vss nmos_lvt l=20n nfin=1
Nik2 parkb park vdd vdd pmos_lvt l=20n nfin=1
Nkp1 kpt parkb vdd vdd pmos_lvt l=20n nfin=4
Rkp1 kpt vctrl {8.2k*rfac}
Rkp2 vctrl kpb {8.2k*rfac}
Nkp2 kpb park vss vss nmos_lvt l=20n nfin=3

* fast divider, the fast check level and the start level at 0.57 vdd
* The check levels sit inside the control range so that a lock point next to either of them can
* follow the drift of supply (5%) and temperature (30 C) without leaving the range; the fast end
* of the range is flat where the MCBL sources run out of headroom, so this level is near park.
Nif1 fastb fast vss vss nmos_lvt l=20n nfin=1
Nif2 fastb fast vdd vdd pmos_lvt l=20n nfin=1
Nkf1 kft fastb vdd vdd pmos_lvt l=20n nfin=7
Rkf1 kft vctrl {7.77k*rfac}
Rkf2 vctrl kfb {10.29k*rfac}
Nkf2 kfb fast vss vss nmos_lvt l=20n nfin=4

* slow divider, the slow check level at 0.25 vdd
Nis1 slowb slow vss vss nmos_lvt l=20n nfin=1
Nis2 slowb slow vdd vdd pmos_lvt l=20n nfin=1
Nks1 kst slowb vdd vdd pmos_lvt l=20n nfin=4
Rks1 kst vctrl {17.04k*rfac}
Rks2 vctrl ksb {5.68k*rfac}
Nks2 ksb slow vss vss nmos_lvt l=20n nfin=8

* wire load
Cw01 vctrl vss {cwire}
Cw02 enb vss {cwire}
Cw03 i0b vss {cwire}
Cw04 i1b vss {cwire}
Cw05 gpv vss {cwire}
Cw06 xpv vss {cwire}
Cw07 gpd vss {cwire}
Cw08 xpd vss {cwire}
Cw09 gnv vss {cwire}
Cw10 xnv vss {cwire}
Cw11 gnm vss {cwire}
Cw12 xnm vss {cwire}
Cw13 gn0 vss {cwire}
Cw14 gn1 vss {cwire}
Cw15 gp0 vss {cwire}
Cw16 gp1 vss {cwire}
Cw17 vbp vss {cwire}
Cw18 sp vss {cwire}
Cw19 sn vss {cwire}
Cw20 dummy vss {cwire}
Cw21 rsp vss {cwire}
Cw22 rep vss {cwire}
Cw23 rsn vss {cwire}
Cw24 vbt vss {cwire}
Cw25 aml vss {cwire}
Cw26 amr vss {cwire}
Cw27 apl vss {cwire}
Cw28 at1 vss {cwire}
Cw44 at2 vss {cwire}
Cw29 bnm vss {cwire}
Cw30 bnt vss {cwire}
Cw31 bpm vss {cwire}
Cw32 bpt vss {cwire}
Cw33 parkb vss {cwire}
Cw34 kpt vss {cwire}
Cw35 kpb vss {cwire}
Cw36 fastb vss {cwire}
Cw37 kft vss {cwire}
Cw38 kfb vss {cwire}
Cw39 slowb vss {cwire}
Cw40 kst vss {cwire}
Cw41 ksb vss {cwire}
Cw42 rls vss {cwire}
Cw43 cls vss {cwire}
Cw45 upi vss {cwire}
Cw46 upc vss {cwire}
Cw47 uc1 vss {cwire}
Cw48 uc2 vss {cwire}
Cw49 uc3 vss {cwire}
Cw50 uc4 vss {cwire}
Cw51 ucl1 vss {cwire}
Cw52 ucl2 vss {cwire}
Cw53 ucl3 vss {cwire}
Cw54 ucl4 vss {cwire}
Cw55 ucl5 vss {cwire}
Cw56 upd vss {cwire}
Cw57 upkb vss {cwire}
Cw58 upk vss {cwire}
Cw59 xuk vss {cwire}
Cw60 upenb vss {cwire}
Cw61 upen vss {cwire}
Cw62 xue vss {cwire}
Cw63 yue vss {cwire}
Cw64 dni vss {cwire}
Cw65 dnc vss {cwire}
Cw66 dc1 vss {cwire}
Cw67 dc2 vss {cwire}
Cw68 dc3 vss {cwire}
Cw69 dc4 vss {cwire}
Cw70 dcl1 vss {cwire}
Cw71 dcl2 vss {cwire}
Cw72 dcl3 vss {cwire}
Cw73 dcl4 vss {cwire}
Cw74 dcl5 vss {cwire}
Cw75 dnbd vss {cwire}
Cw76 dnk vss {cwire}
Cw77 dnkb vss {cwire}
Cw78 xdk vss {cwire}
Cw79 dnen vss {cwire}
Cw80 dnenb vss {cwire}
Cw81 xde vss {cwire}
Cw82 yde vss {cwire}
.ends dactap_cp
