* dactap MCBL delay element
.subckt dactap_mcbl in out vpb b0 b1 b2 vdd vss

* first stage source, pulls outb up
* five degenerated units: 6k drops about 0.12 V at 20 uA, so a 20 mV draw moves the current by about 6%
Rsa1 vdd sa1 {6k*rfac}
Rsa2 vdd sa2 {6k*rfac}
Rsa3 vdd sa3 {6k*rfac}
Rsa4 vdd sa4 {6k*rfac}
Rsa5 vdd sa5 {6k*rfac}
Npa1 outb vpb sa1 vdd pmos_lvt l=20n nfin=2
Npa2 outb vpb sa2 vdd pmos_lvt l=20n nfin=2
Npa3 outb vpb sa3 vdd pmos_lvt l=20n nfin=2
Npa4 outb vpb sa4 vdd pmos_lvt l=20n nfin=2
Npa5 outb vpb sa5 vdd pmos_lvt l=20n nfin=2

* first stage pull-down, sixteen one-fin instances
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

* second stage source, pulls out up
* It ramps the tap that the phases are built from, so it is split into ten one-fin units of 12k,
* the same current as the first stage's five two-fin units of 6k with a spread smaller by the root of two.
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

* second stage pull-down
Nnb1 out outb vss vss nmos_lvt l=20n nfin=2
Nnb2 out outb vss vss nmos_lvt l=20n nfin=2
Nnb3 out outb vss vss nmos_lvt l=20n nfin=2
Nnb4 out outb vss vss nmos_lvt l=20n nfin=2
Nnb5 out outb vss vss nmos_lvt l=20n nfin=2
Nnb6 out outb vss vss nmos_lvt l=20n nfin=2
Nnb7 out outb vss vss nmos_lvt l=20n nfin=2
Nnb8 out outb vss vss nmos_lvt l=20n nfin=2

* dummy inverter on outb, equal to the two phgen inputs that a tap drives (8 nmos and 2 pmos fins each)
* A gate with drain and source both on vss leaves the model's internal drain node singular at the operating point.
Ndmn dmo outb vss vss nmos_lvt l=20n nfin=16
Ndmp dmo outb vdd vdd pmos_lvt l=20n nfin=4

* fixed load, sets the fastest band
* 1.10 fF puts band 0 at ss at its fast check level 9% faster than T/16 at 2.4 GHz with every
* wire load doubled (0.3 fF), which holds the slowest dies of the mismatch bench there.
Cfa outb vss {1.10f*cfac}
Cfb out vss {1.10f*cfac}

* band capacitors on outb, switches sized for about 2 ps of RC
* The bits are trimmed from binary. The wider switches of bits 1 and 2 add load of their own, and
* bit 0 is a little short, so that bands 0 and 1 tile between the check levels at ss. Band 7 at
* ff at its slow check level still lies 10% above T/16 at 1.6 GHz.
Cba0 outb xa0 {1.01f*cfac}
Cba1 outb xa1 {1.97f*cfac}
Cba2 outb xa2 {3.61f*cfac}
Nwa0 xa0 b0 vss vss nmos_lvt l=20n nfin=2
Nwa1 xa1 b1 vss vss nmos_lvt l=20n nfin=4
Nwa2 xa2 b2 vss vss nmos_lvt l=20n nfin=8

* band capacitors on out
Cbb0 out xb0 {1.01f*cfac}
Cbb1 out xb1 {1.97f*cfac}
Cbb2 out xb2 {3.61f*cfac}
Nwb0 xb0 b0 vss vss nmos_lvt l=20n nfin=2
Nwb1 xb1 b1 vss vss nmos_lvt l=20n nfin=4
Nwb2 xb2 b2 vss vss nmos_lvt l=20n nfin=8

* wire load on every local net
Cwo outb vss {cwire}
Cwu out vss {cwire}
Cwd dmo vss {cwire}
Cwsa1 sa1 vss {cwire}
Cwsa2 sa2 vss {cwire}
Cwsa3 sa3 vss {cwire}
Cwsa4 sa4 vss {cwire}
Cwsa5 sa5 vss {cwire}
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
.ends dactap_mcbl
