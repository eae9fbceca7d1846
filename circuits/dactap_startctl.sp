* dactap start control
.subckt dactap_startctl ck start up dn en_line en_ref clr late vdd vss

* clock buffers
Npc1 ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nnc1 ckb ck vss vss nmos_lvt l=20n nfin=2
Npc2 ckd ckb vdd vdd pmos_lvt l=20n nfin=2
Nnc2 ckd ckb vss vss nmos_lvt l=20n nfin=2

* release flip-flop, master open while ck is high
* The flip-flops take ck on its falling edge, so that the enables change while inbuf holds ck low.
Npm1 start ckb m1 vdd pmos_lvt l=20n nfin=1
Nnm1 start ckd m1 vss nmos_lvt l=20n nfin=1
Npi1 mb1 m1 vdd vdd pmos_lvt l=20n nfin=2
Nni1 mb1 m1 vss vss nmos_lvt l=20n nfin=2
Npf1 fp1 mb1 vdd vdd pmos_lvt l=20n nfin=1
Npg1 m1 ckd fp1 vdd pmos_lvt l=20n nfin=1
Nng1 m1 ckb fn1 vss nmos_lvt l=20n nfin=1
Nnf1 fn1 mb1 vss vss nmos_lvt l=20n nfin=1

* release flip-flop, slave
* Its pass gate is doubled because s1 drives the output gates directly.
Nps1 mb1 ckd s1 vdd pmos_lvt l=20n nfin=2
Nns1 mb1 ckb s1 vss nmos_lvt l=20n nfin=2
Npq1 q1 s1 vdd vdd pmos_lvt l=20n nfin=1
Nnq1 q1 s1 vss vss nmos_lvt l=20n nfin=1
Nph1 hp1 q1 vdd vdd pmos_lvt l=20n nfin=1
Npk1 s1 ckb hp1 vdd pmos_lvt l=20n nfin=1
Nnk1 s1 ckd hn1 vss nmos_lvt l=20n nfin=1
Nnh1 hn1 q1 vss vss nmos_lvt l=20n nfin=1

* arm flip-flop, master
Npm2 q1 ckb m2 vdd pmos_lvt l=20n nfin=1
Nnm2 q1 ckd m2 vss nmos_lvt l=20n nfin=1
Npi2 mb2 m2 vdd vdd pmos_lvt l=20n nfin=2
Nni2 mb2 m2 vss vss nmos_lvt l=20n nfin=2
Npf2 fp2 mb2 vdd vdd pmos_lvt l=20n nfin=1
Npg2 m2 ckd fp2 vdd pmos_lvt l=20n nfin=1
Nng2 m2 ckb fn2 vss nmos_lvt l=20n nfin=1
Nnf2 fn2 mb2 vss vss nmos_lvt l=20n nfin=1

* arm flip-flop, slave
Nps2 mb2 ckd s2 vdd pmos_lvt l=20n nfin=2
Nns2 mb2 ckb s2 vss nmos_lvt l=20n nfin=2
Npq2 q2 s2 vdd vdd pmos_lvt l=20n nfin=1
Nnq2 q2 s2 vss vss nmos_lvt l=20n nfin=1
Nph2 hp2 q2 vdd vdd pmos_lvt l=20n nfin=1
Npk2 s2 ckb hp2 vdd pmos_lvt l=20n nfin=1
Nnk2 s2 ckd hn2 vss nmos_lvt l=20n nfin=1
Nnh2 hn2 q2 vss vss nmos_lvt l=20n nfin=1

* line enable
Npl en_line s1 vdd vdd pmos_lvt l=20n nfin=2
Nnl en_line s1 vss vss nmos_lvt l=20n nfin=2

* reference enable, NOR of the slave nodes
* Both enables fall from s1 through one gate and drop together when start falls.
* The series pull-ups are widened to match the rising edge of en_line.
Npr1 rp s1 vdd vdd pmos_lvt l=20n nfin=3
Npr2 en_ref s2 rp vdd pmos_lvt l=20n nfin=3
Nnr1 en_ref s1 vss vss nmos_lvt l=20n nfin=2
Nnr2 en_ref s2 vss vss nmos_lvt l=20n nfin=2

* PFD clear, sized for its 8-fin load
Npx clr q1 vdd vdd pmos_lvt l=20n nfin=3
Nnx clr q1 vss vss nmos_lvt l=20n nfin=3

* release window
* The clear is high from release to the next rising ck edge, when m2 follows q1.
* No PFD pulse can arrive in that half period, because the first line edge enters at its end.
Npw1 wp clr vdd vdd pmos_lvt l=20n nfin=1
Npw2 clear m2 wp vdd pmos_lvt l=20n nfin=1
Nnw1 clear clr vss vss nmos_lvt l=20n nfin=1
Nnw2 clear m2 vss vss nmos_lvt l=20n nfin=1

* first pulse latch, set by dn
Npd1 dp dn vdd vdd pmos_lvt l=20n nfin=1
Npd2 doneb done dp vdd pmos_lvt l=20n nfin=1
Nnd1 doneb dn vss vss nmos_lvt l=20n nfin=1
Nnd2 doneb done vss vss nmos_lvt l=20n nfin=1
Npe1 ep doneb vdd vdd pmos_lvt l=20n nfin=1
Npe2 done clear ep vdd pmos_lvt l=20n nfin=1
Nne1 done doneb vss vss nmos_lvt l=20n nfin=1
Nne2 done clear vss vss nmos_lvt l=20n nfin=1

* result latch, set by up while no dn has been seen since release
Npa1 ap result vdd vdd pmos_lvt l=20n nfin=1
Npa2 resultb up ap vdd pmos_lvt l=20n nfin=1
Npa3 resultb doneb ap vdd pmos_lvt l=20n nfin=1
Npa4 resultb q1 ap vdd pmos_lvt l=20n nfin=1
Nna1 resultb result vss vss nmos_lvt l=20n nfin=1
Nna2 resultb up an1 vss nmos_lvt l=20n nfin=1
Nna3 an1 doneb an2 vss nmos_lvt l=20n nfin=1
Nna4 an2 q1 vss vss nmos_lvt l=20n nfin=1
Npb1 bp resultb vdd vdd pmos_lvt l=20n nfin=1
Npb2 result clear bp vdd pmos_lvt l=20n nfin=1
Nnb1 result resultb vss vss nmos_lvt l=20n nfin=1
Nnb2 result clear vss vss nmos_lvt l=20n nfin=1

* late output
Npo late resultb vdd vdd pmos_lvt l=20n nfin=1
Nno late resultb vss vss nmos_lvt l=20n nfin=1

* wire load on every local net and driven port
Cw1 ckb vss {cwire}
Cw2 ckd vss {cwire}
Cw3 m1 vss {cwire}
Cw4 mb1 vss {cwire}
Cw5 fp1 vss {cwire}
Cw6 fn1 vss {cwire}
Cw7 s1 vss {cwire}
Cw8 q1 vss {cwire}
Cw9 hp1 vss {cwire}
Cw10 hn1 vss {cwire}
Cw11 m2 vss {cwire}
Cw12 mb2 vss {cwire}
Cw13 fp2 vss {cwire}
Cw14 fn2 vss {cwire}
Cw15 s2 vss {cwire}
Cw16 q2 vss {cwire}
Cw17 hp2 vss {cwire}
Cw18 hn2 vss {cwire}
Cw19 rp vss {cwire}
Cw20 wp vss {cwire}
Cw21 clear vss {cwire}
Cw22 dp vss {cwire}
Cw23 doneb vss {cwire}
Cw24 ep vss {cwire}
Cw25 done vss {cwire}
Cw26 ap vss {cwire}
Cw27 an1 vss {cwire}
Cw28 an2 vss {cwire}
Cw29 resultb vss {cwire}
Cw30 bp vss {cwire}
Cw31 result vss {cwire}
Cw32 en_line vss {cwire}
Cw33 en_ref vss {cwire}
Cw34 clr vss {cwire}
Cw35 late vss {cwire}
.ends dactap_startctl
