* dactap input receiver
.subckt dactap_inbuf ck en_line en_ref lin ref vdd vss

* shared input buffer
* Both paths hang on this buffer, so its draws and threshold offset move lin
* and ref together and each gate below sees a sharp edge. The first pmos is a
* fin wider to centre the threshold on the slow ck edge and hold duty at 50%.
Nni ckb ck vss vss nmos_lvt l=20n nfin=3
Npi ckb ck vdd vdd pmos_lvt l=20n nfin=4
Nnb ckbuf ckb vss vss nmos_lvt l=20n nfin=4
Npb ckbuf ckb vdd vdd pmos_lvt l=20n nfin=4

* line gate
* ck sits on the top nmos, next to the output, because it is the late input.
* The clocked nmos and the output pmos set the rising edge, so they are split
* into one-fin instances to average their threshold draws. The gate pmos is
* widened to three fins to balance rise and fall.
Nnla1 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla2 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnla3 lin_b ckbuf lin_s vss nmos_lvt l=20n nfin=1
Nnle lin_s en_line vss vss nmos_lvt l=20n nfin=3
Npla lin_b ckbuf vdd vdd pmos_lvt l=20n nfin=3
Nple lin_b en_line vdd vdd pmos_lvt l=20n nfin=2
Nnlo lin lin_b vss vss nmos_lvt l=20n nfin=4
Nplo1 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo2 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo3 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo4 lin lin_b vdd vdd pmos_lvt l=20n nfin=1
Nplo5 lin lin_b vdd vdd pmos_lvt l=20n nfin=1

* reference gate, a copy of the line gate
Nnra1 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra2 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnra3 ref_b ckbuf ref_s vss nmos_lvt l=20n nfin=1
Nnre ref_s en_ref vss vss nmos_lvt l=20n nfin=3
Npra ref_b ckbuf vdd vdd pmos_lvt l=20n nfin=3
Npre ref_b en_ref vdd vdd pmos_lvt l=20n nfin=2
Nnro ref ref_b vss vss nmos_lvt l=20n nfin=4
Npro1 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro2 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro3 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro4 ref ref_b vdd vdd pmos_lvt l=20n nfin=1
Npro5 ref ref_b vdd vdd pmos_lvt l=20n nfin=1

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
