* dactap input receiver
.subckt dactap_inbuf ck en_line en_ref lin ref vdd vss

* shared input buffer
* Both paths hang on this buffer, so its draws and noise move lin and ref together and each
* gate below sees a sharp edge. The first pmos is a third wider than its nmos to centre the
* threshold on the slow ck edge and hold the duty at 50%.
Nni1 ckb ck vss vss nmos_lvt l=20n nfin=2
Nni2 ckb ck vss vss nmos_lvt l=20n nfin=2
Nni3 ckb ck vss vss nmos_lvt l=20n nfin=2
Nni4 ckb ck vss vss nmos_lvt l=20n nfin=2
Nni5 ckb ck vss vss nmos_lvt l=20n nfin=2
Nni6 ckb ck vss vss nmos_lvt l=20n nfin=2
Npi1 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi2 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi3 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi4 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi5 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi6 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi7 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Npi8 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nnb1 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb2 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb3 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb4 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb5 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb6 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb7 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Nnb8 ckbuf ckb vss vss nmos_lvt l=20n nfin=2
Npb1 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb2 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb3 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb4 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb5 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb6 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb7 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2
Npb8 ckbuf ckb vdd vdd pmos_lvt l=20n nfin=2

* line gate
* ck sits on the top nmos, next to the output, because it is the late input. The clocked
* nmos and the output pmos set the rising edge, so they are one-fin instances and their
* draws average. Each enable device is one instance because its gate sits still while ck runs.
* Split into two-fin instances, the enable nmos left the testbench with no operating point at
* ff (-40 C) while ck and the enables were low.
Nnla1 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla2 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla3 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla4 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla5 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla6 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla7 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla8 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla9 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla10 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla11 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla12 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla13 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla14 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla15 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla16 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnle lin_s en_line vss vss nmos_lvt l=20n nfin=16
Npla1 lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npla2 lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npla3 lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npla4 lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npla5 lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npla6 lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Nple lin_b en_line vdd vdd pmos_lvt l=20n nfin=8
Nnlo1 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo2 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo3 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo4 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo5 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo6 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo7 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nnlo8 lin lin_b vss vss nmos_lvt l=20n nfin=2
Nplo1 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo2 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo3 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo4 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo5 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo6 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo7 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo8 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo9 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo10 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo11 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo12 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo13 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo14 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo15 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo16 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo17 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo18 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo19 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo20 lin lin_b vdd vdd pmos_lvt l=20n nfin=1

* reference gate, a copy of the line gate
Nnra1 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra2 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra3 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra4 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra5 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra6 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra7 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra8 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra9 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra10 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra11 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra12 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra13 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra14 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra15 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra16 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnre ref_s en_ref vss vss nmos_lvt l=20n nfin=16
Npra1 ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npra2 ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npra3 ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npra4 ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npra5 ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npra6 ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=2
Npre ref_b en_ref vdd vdd pmos_lvt l=20n nfin=8
Nnro1 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro2 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro3 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro4 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro5 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro6 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro7 ref ref_b vss vss nmos_lvt l=20n nfin=2
Nnro8 ref ref_b vss vss nmos_lvt l=20n nfin=2
Npro1 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro2 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro3 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro4 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro5 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro6 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro7 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro8 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro9 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro10 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro11 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro12 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro13 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro14 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro15 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro16 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro17 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro18 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro19 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro20 ref ref_b vdd vdd pmos_lvt l=20n nfin=1

* wire load on every local net
Cwckb ckb vss {cwire}
Cwckbuf ckbuf vss {cwire}
Cwlinb lin_b vss {cwire}
Cwlins lin_s vss {cwire}
Cwlin lin vss {cwire}
Cwrefb ref_b vss {cwire}
Cwrefs ref_s vss {cwire}
Cwref ref vss {cwire}
.ends dactap_inbuf
