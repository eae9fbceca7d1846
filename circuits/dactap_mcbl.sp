* dactap MCBL delay element
.subckt dactap_mcbl in out vpb b0 b1 b2 vdd vss

* first stage source, pulls outb up
* ten degenerated units: 6k drops about 0.12 V at 20 uA, so a 20 mV draw moves the current by about 6%
Rsa1 vdd sa1 {6k*rfac}
Rsa2 vdd sa2 {6k*rfac}
Rsa3 vdd sa3 {6k*rfac}
Rsa4 vdd sa4 {6k*rfac}
Rsa5 vdd sa5 {6k*rfac}
Rsa6 vdd sa6 {6k*rfac}
Rsa7 vdd sa7 {6k*rfac}
Rsa8 vdd sa8 {6k*rfac}
Rsa9 vdd sa9 {6k*rfac}
Rsa10 vdd sa10 {6k*rfac}
Npa1 outb vpb sa1 vdd pmos_lvt l=20n nfin=2
Npa2 outb vpb sa2 vdd pmos_lvt l=20n nfin=2
Npa3 outb vpb sa3 vdd pmos_lvt l=20n nfin=2
Npa4 outb vpb sa4 vdd pmos_lvt l=20n nfin=2
Npa5 outb vpb sa5 vdd pmos_lvt l=20n nfin=2
Npa6 outb vpb sa6 vdd pmos_lvt l=20n nfin=2
Npa7 outb vpb sa7 vdd pmos_lvt l=20n nfin=2
Npa8 outb vpb sa8 vdd pmos_lvt l=20n nfin=2
Npa9 outb vpb sa9 vdd pmos_lvt l=20n nfin=2
Npa10 outb vpb sa10 vdd pmos_lvt l=20n nfin=2

* first stage pull-down, one-fin instances
* 32 fins hold VOL at 51 mV at ff with vctrl at vdd, against 74 mV allowed.
* Its threshold on the incoming ramp times the rising edge, so each fin takes a draw of its own.
Nna1 outb in vss vss nmos_lvt l=20n nfin=1
Nna2 outb in vss vss nmos_lvt l=20n nfin=1
Nna3 outb in vss vss nmos_lvt l=20n nfin=1
Nna4 outb in vss vss nmos_lvt l=20n nfin=1
Nna5 outb in vss vss nmos_lvt l=20n nfin=1
Nna6 outb in vss vss nmos_lvt l=20n nfin=1
Nna7 outb in vss vss nmos_lvt l=20n nfin=1
Nna8 outb in vss vss nmos_lvt l=20n nfin=1
Nna9 outb in vss vss nmos_lvt l=20n nfin=1
Nna10 outb in vss vss nmos_lvt l=20n nfin=1
Nna11 outb in vss vss nmos_lvt l=20n nfin=1
Nna12 outb in vss vss nmos_lvt l=20n nfin=1
Nna13 outb in vss vss nmos_lvt l=20n nfin=1
Nna14 outb in vss vss nmos_lvt l=20n nfin=1
Nna15 outb in vss vss nmos_lvt l=20n nfin=1
Nna16 outb in vss vss nmos_lvt l=20n nfin=1
Nna17 outb in vss vss nmos_lvt l=20n nfin=1
Nna18 outb in vss vss nmos_lvt l=20n nfin=1
Nna19 outb in vss vss nmos_lvt l=20n nfin=1
Nna20 outb in vss vss nmos_lvt l=20n nfin=1
Nna21 outb in vss vss nmos_lvt l=20n nfin=1
Nna22 outb in vss vss nmos_lvt l=20n nfin=1
Nna23 outb in vss vss nmos_lvt l=20n nfin=1
Nna24 outb in vss vss nmos_lvt l=20n nfin=1
Nna25 outb in vss vss nmos_lvt l=20n nfin=1
Nna26 outb in vss vss nmos_lvt l=20n nfin=1
Nna27 outb in vss vss nmos_lvt l=20n nfin=1
Nna28 outb in vss vss nmos_lvt l=20n nfin=1
Nna29 outb in vss vss nmos_lvt l=20n nfin=1
Nna30 outb in vss vss nmos_lvt l=20n nfin=1
Nna31 outb in vss vss nmos_lvt l=20n nfin=1
Nna32 outb in vss vss nmos_lvt l=20n nfin=1

* second stage source, pulls out up
* It ramps the tap that the phases are built from, so it is split into one-fin units of 12k,
* the same current as the first stage's two-fin units of 6k with a spread smaller by the root of two.
Rsb1 vdd sb1 {12k*rfac}
Rsb2 vdd sb2 {12k*rfac}
Rsb3 vdd sb3 {12k*rfac}
Rsb4 vdd sb4 {12k*rfac}
Rsb5 vdd sb5 {12k*rfac}
Rsb6 vdd sb6 {12k*rfac}
Rsb7 vdd sb7 {12k*rfac}
Rsb8 vdd sb8 {12k*rfac}
Rsb9 vdd sb9 {12k*rfac}
Rsb10 vdd sb10 {12k*rfac}
Rsb11 vdd sb11 {12k*rfac}
Rsb12 vdd sb12 {12k*rfac}
Rsb13 vdd sb13 {12k*rfac}
Rsb14 vdd sb14 {12k*rfac}
Rsb15 vdd sb15 {12k*rfac}
Rsb16 vdd sb16 {12k*rfac}
Rsb17 vdd sb17 {12k*rfac}
Rsb18 vdd sb18 {12k*rfac}
Rsb19 vdd sb19 {12k*rfac}
Rsb20 vdd sb20 {12k*rfac}
Npb1 out vpb sb1 vdd pmos_lvt l=20n nfin=1
Npb2 out vpb sb2 vdd pmos_lvt l=20n nfin=1
Npb3 out vpb sb3 vdd pmos_lvt l=20n nfin=1
Npb4 out vpb sb4 vdd pmos_lvt l=20n nfin=1
Npb5 out vpb sb5 vdd pmos_lvt l=20n nfin=1
Npb6 out vpb sb6 vdd pmos_lvt l=20n nfin=1
Npb7 out vpb sb7 vdd pmos_lvt l=20n nfin=1
Npb8 out vpb sb8 vdd pmos_lvt l=20n nfin=1
Npb9 out vpb sb9 vdd pmos_lvt l=20n nfin=1
Npb10 out vpb sb10 vdd pmos_lvt l=20n nfin=1
Npb11 out vpb sb11 vdd pmos_lvt l=20n nfin=1
Npb12 out vpb sb12 vdd pmos_lvt l=20n nfin=1
Npb13 out vpb sb13 vdd pmos_lvt l=20n nfin=1
Npb14 out vpb sb14 vdd pmos_lvt l=20n nfin=1
Npb15 out vpb sb15 vdd pmos_lvt l=20n nfin=1
Npb16 out vpb sb16 vdd pmos_lvt l=20n nfin=1
Npb17 out vpb sb17 vdd pmos_lvt l=20n nfin=1
Npb18 out vpb sb18 vdd pmos_lvt l=20n nfin=1
Npb19 out vpb sb19 vdd pmos_lvt l=20n nfin=1
Npb20 out vpb sb20 vdd pmos_lvt l=20n nfin=1

* second stage pull-down
Nnb1 out outb vss vss nmos_lvt l=20n nfin=2
Nnb2 out outb vss vss nmos_lvt l=20n nfin=2
Nnb3 out outb vss vss nmos_lvt l=20n nfin=2
Nnb4 out outb vss vss nmos_lvt l=20n nfin=2
Nnb5 out outb vss vss nmos_lvt l=20n nfin=2
Nnb6 out outb vss vss nmos_lvt l=20n nfin=2
Nnb7 out outb vss vss nmos_lvt l=20n nfin=2
Nnb8 out outb vss vss nmos_lvt l=20n nfin=2
Nnb9 out outb vss vss nmos_lvt l=20n nfin=2
Nnb10 out outb vss vss nmos_lvt l=20n nfin=2
Nnb11 out outb vss vss nmos_lvt l=20n nfin=2
Nnb12 out outb vss vss nmos_lvt l=20n nfin=2
Nnb13 out outb vss vss nmos_lvt l=20n nfin=2
Nnb14 out outb vss vss nmos_lvt l=20n nfin=2
Nnb15 out outb vss vss nmos_lvt l=20n nfin=2
Nnb16 out outb vss vss nmos_lvt l=20n nfin=2

* dummy inverter on outb, equal to the two phgen inputs that a tap drives (8 nmos and 2 pmos fins each)
* A gate with drain and source both on vss leaves the model's internal drain node singular at the operating point.
Ndmn dmo outb vss vss nmos_lvt l=20n nfin=16
Ndmp dmo outb vdd vdd pmos_lvt l=20n nfin=4

* fixed load, sets the fastest band
* 3.57 fF keeps band 0 at ss at its fast check level 10% faster than T/16 at 2.4 GHz with every
* wire load doubled (0.3 fF). It is kept large against the bit 0 step so that bands 0 and 1
* overlap between the check levels at ss.
Cfa outb vss {3.57f*cfac}
Cfb out vss {3.57f*cfac}

* band capacitors on outb, switches sized for about 2 ps of RC
* The bits are trimmed from binary. The wider switches of bits 1 and 2 add load of their own, and
* bit 0 is a little short, so that bands 0 and 1 tile between the check levels at ss. Band 7 at
* ff at its slow check level still lies 14% above T/16 at 1.6 GHz.
Cba0 outb xa0 {1.87f*cfac}
Cba1 outb xa1 {3.65f*cfac}
Cba2 outb xa2 {6.68f*cfac}
Nwa0 xa0 b0 vss vss nmos_lvt l=20n nfin=4
Nwa1 xa1 b1 vss vss nmos_lvt l=20n nfin=8
Nwa2 xa2 b2 vss vss nmos_lvt l=20n nfin=16

* band capacitors on out
Cbb0 out xb0 {1.87f*cfac}
Cbb1 out xb1 {3.65f*cfac}
Cbb2 out xb2 {6.68f*cfac}
Nwb0 xb0 b0 vss vss nmos_lvt l=20n nfin=4
Nwb1 xb1 b1 vss vss nmos_lvt l=20n nfin=8
Nwb2 xb2 b2 vss vss nmos_lvt l=20n nfin=16

* wire load on every local net
Cwo outb vss {cwire}
Cwu out vss {cwire}
Cwd dmo vss {cwire}
Cwsa1 sa1 vss {cwire}
Cwsa2 sa2 vss {cwire}
Cwsa3 sa3 vss {cwire}
Cwsa4 sa4 vss {cwire}
Cwsa5 sa5 vss {cwire}
Cwsa6 sa6 vss {cwire}
Cwsa7 sa7 vss {cwire}
Cwsa8 sa8 vss {cwire}
Cwsa9 sa9 vss {cwire}
Cwsa10 sa10 vss {cwire}
Cwxa0 xa0 vss {cwire}
Cwxa1 xa1 vss {cwire}
Cwxa2 xa2 vss {cwire}
Cwxb0 xb0 vss {cwire}
Cwxb1 xb1 vss {cwire}
Cwxb2 xb2 vss {cwire}
Cwsb1 sb1 vss {cwire}
Cwsb2 sb2 vss {cwire}
Cwsb3 sb3 vss {cwire}
Cwsb4 sb4 vss {cwire}
Cwsb5 sb5 vss {cwire}
Cwsb6 sb6 vss {cwire}
Cwsb7 sb7 vss {cwire}
Cwsb8 sb8 vss {cwire}
Cwsb9 sb9 vss {cwire}
Cwsb10 sb10 vss {cwire}
Cwsb11 sb11 vss {cwire}
Cwsb12 sb12 vss {cwire}
Cwsb13 sb13 vss {cwire}
Cwsb14 sb14 vss {cwire}
Cwsb15 sb15 vss {cwire}
Cwsb16 sb16 vss {cwire}
Cwsb17 sb17 vss {cwire}
Cwsb18 sb18 vss {cwire}
Cwsb19 sb19 vss {cwire}
Cwsb20 sb20 vss {cwire}
.ends dactap_mcbl
