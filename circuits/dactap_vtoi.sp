* dactap V-to-I stage
.subckt dactap_vtoi vctrl vbn vpb vdd vss

* build the replica of five sources, 25 units
Rr1 vdd sr1 {6k*rfac}
Rr2 vdd sr2 {6k*rfac}
Rr3 vdd sr3 {6k*rfac}
Rr4 vdd sr4 {6k*rfac}
Rr5 vdd sr5 {6k*rfac}
Rr6 vdd sr6 {6k*rfac}
Rr7 vdd sr7 {6k*rfac}
Rr8 vdd sr8 {6k*rfac}
Rr9 vdd sr9 {6k*rfac}
Rr10 vdd sr10 {6k*rfac}
Rr11 vdd sr11 {6k*rfac}
Rr12 vdd sr12 {6k*rfac}
Rr13 vdd sr13 {6k*rfac}
Rr14 vdd sr14 {6k*rfac}
Rr15 vdd sr15 {6k*rfac}
Rr16 vdd sr16 {6k*rfac}
Rr17 vdd sr17 {6k*rfac}
Rr18 vdd sr18 {6k*rfac}
Rr19 vdd sr19 {6k*rfac}
Rr20 vdd sr20 {6k*rfac}
Rr21 vdd sr21 {6k*rfac}
Rr22 vdd sr22 {6k*rfac}
Rr23 vdd sr23 {6k*rfac}
Rr24 vdd sr24 {6k*rfac}
Rr25 vdd sr25 {6k*rfac}
Npr1 rep vpb sr1 vdd pmos_lvt l=20n nfin=2
Npr2 rep vpb sr2 vdd pmos_lvt l=20n nfin=2
Npr3 rep vpb sr3 vdd pmos_lvt l=20n nfin=2
Npr4 rep vpb sr4 vdd pmos_lvt l=20n nfin=2
Npr5 rep vpb sr5 vdd pmos_lvt l=20n nfin=2
Npr6 rep vpb sr6 vdd pmos_lvt l=20n nfin=2
Npr7 rep vpb sr7 vdd pmos_lvt l=20n nfin=2
Npr8 rep vpb sr8 vdd pmos_lvt l=20n nfin=2
Npr9 rep vpb sr9 vdd pmos_lvt l=20n nfin=2
Npr10 rep vpb sr10 vdd pmos_lvt l=20n nfin=2
Npr11 rep vpb sr11 vdd pmos_lvt l=20n nfin=2
Npr12 rep vpb sr12 vdd pmos_lvt l=20n nfin=2
Npr13 rep vpb sr13 vdd pmos_lvt l=20n nfin=2
Npr14 rep vpb sr14 vdd pmos_lvt l=20n nfin=2
Npr15 rep vpb sr15 vdd pmos_lvt l=20n nfin=2
Npr16 rep vpb sr16 vdd pmos_lvt l=20n nfin=2
Npr17 rep vpb sr17 vdd pmos_lvt l=20n nfin=2
Npr18 rep vpb sr18 vdd pmos_lvt l=20n nfin=2
Npr19 rep vpb sr19 vdd pmos_lvt l=20n nfin=2
Npr20 rep vpb sr20 vdd pmos_lvt l=20n nfin=2
Npr21 rep vpb sr21 vdd pmos_lvt l=20n nfin=2
Npr22 rep vpb sr22 vdd pmos_lvt l=20n nfin=2
Npr23 rep vpb sr23 vdd pmos_lvt l=20n nfin=2
Npr24 rep vpb sr24 vdd pmos_lvt l=20n nfin=2
Npr25 rep vpb sr25 vdd pmos_lvt l=20n nfin=2

* shift the replica drain up to vpb
* The replica is diode-connected through this follower, so its drain sits about 0.2 V above vpb and
* the sinks below it keep their headroom when vpb falls to 20 mV at the fast end at ss.
* Six instances, because a draw here moves the replica's drain and so, a little, its current.
Nfo1 vdd rep vpb vss nmos_lvt l=20n nfin=10
Nfo2 vdd rep vpb vss nmos_lvt l=20n nfin=10
Nfo3 vdd rep vpb vss nmos_lvt l=20n nfin=10
Nfo4 vdd rep vpb vss nmos_lvt l=20n nfin=10
Nfo5 vdd rep vpb vss nmos_lvt l=20n nfin=10
Nfo6 vdd rep vpb vss nmos_lvt l=20n nfin=10
Rfo vpb vss {1.5k*rfac}

* return part of the follower current to rep
* The follower's current goes as vpb, so a supply step changes its Vgs, lifts rep by more than vdd
* and pulls the replica's drain toward triode. This copy feeds back a current that tracks vpb while
* Nk is still in triode (the fast half) and saturates above about 0.1 V (the slow half).
* This current adds to the replica's, so every device of the copy is split into instances; as
* single devices, Nk and Nfc alone spread the element current by about 4% from die to die.
Nfc1 fd rep vp2 vss nmos_lvt l=20n nfin=5
Nfc2 fd rep vp2 vss nmos_lvt l=20n nfin=5
Nfc3 fd rep vp2 vss nmos_lvt l=20n nfin=5
Nfc4 fd rep vp2 vss nmos_lvt l=20n nfin=5
Nfc5 fd rep vp2 vss nmos_lvt l=20n nfin=5
Nfc6 fd rep vp2 vss nmos_lvt l=20n nfin=5
Nk1 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk2 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk3 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk4 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk5 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk6 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk7 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Nk8 vp2 vrt vss vss nmos_lvt l=20n nfin=5
Npfd1 fd fd vdd vdd pmos_lvt l=40n nfin=5
Npfd2 fd fd vdd vdd pmos_lvt l=40n nfin=5
Npfd3 fd fd vdd vdd pmos_lvt l=40n nfin=5
Npfd4 fd fd vdd vdd pmos_lvt l=40n nfin=5
Npfc1 rep fd vdd vdd pmos_lvt l=40n nfin=5
Npfc2 rep fd vdd vdd pmos_lvt l=40n nfin=5
Npfc3 rep fd vdd vdd pmos_lvt l=40n nfin=5
Npfc4 rep fd vdd vdd pmos_lvt l=40n nfin=5

* set the dominant pole on rep
Ccr rep vdd {100f*cfac}

* make the reference, Vgs of a wide diode
* Every copy on pg has a source resistor of 40 kohm a fin (about 100 mV at tt). Undegenerated
* copies in weak inversion turned each 20 mV draw into about 15% of their current, and the copy
* ratios spread the element current by about 7% from die to die (spread run of the mismatch bench).
* Every device that sets the line's current is split into instances, so that their draws
* average and a die's current stays near the band table the search was sized for.
* nfin=16 runs the diode in weak inversion, where its Vgs falls with temperature, so every share
* drops about 20% from tt to ss as the old divider share did. Its current is a copy from pg, so
* vref does not follow the bias's supply drift.
Rpd1 vdd sd1 {20k*rfac}
Npd1 xd pg sd1 vdd pmos_lvt l=40n nfin=2
Rpd2 vdd sd2 {20k*rfac}
Npd2 xd pg sd2 vdd pmos_lvt l=40n nfin=2
Rxd xd vref {22k*rfac}
Nrd1 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd2 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd3 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd4 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd5 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd6 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd7 vref vref vss vss nmos_lvt l=40n nfin=2
Nrd8 vref vref vss vss nmos_lvt l=40n nfin=2

* force vref across the string, about 40 uA at tt
Rpm1 vdd sm1 {20k*rfac}
Npm1 xm pg sm1 vdd pmos_lvt l=40n nfin=2
Rpm2 vdd sm2 {20k*rfac}
Npm2 xm pg sm2 vdd pmos_lvt l=40n nfin=2
Rpm3 vdd sm3 {20k*rfac}
Npm3 xm pg sm3 vdd pmos_lvt l=40n nfin=2
Rpm4 vdd sm4 {20k*rfac}
Npm4 xm pg sm4 vdd pmos_lvt l=40n nfin=2
Rpm5 vdd sm5 {20k*rfac}
Npm5 xm pg sm5 vdd pmos_lvt l=40n nfin=2
Rpm6 vdd sm6 {20k*rfac}
Npm6 xm pg sm6 vdd pmos_lvt l=40n nfin=2
Rpm7 vdd sm7 {20k*rfac}
Npm7 xm pg sm7 vdd pmos_lvt l=40n nfin=2
Rpm8 vdd sm8 {20k*rfac}
Npm8 xm pg sm8 vdd pmos_lvt l=40n nfin=2
Rxm xm vrt {5.4k*rfac}
Rra vrt vtap {1k*rfac}
Rrb vtap vss {5.5k*rfac}

* hold vrt at vref
* Rxd and Rxm put the drains of Npd and Npm near the copies' drains, so a supply step moves every
* copy on pg alike and the loop cancels it. Ccp to vdd holds their Vsg through fast steps.
Nia1 pg vref ot vss nmos_lvt l=40n nfin=2
Nia2 pg vref ot vss nmos_lvt l=40n nfin=2
Nia3 pg vref ot vss nmos_lvt l=40n nfin=2
Nia4 pg vref ot vss nmos_lvt l=40n nfin=2
Nia5 pg vref ot vss nmos_lvt l=40n nfin=2
Nia6 pg vref ot vss nmos_lvt l=40n nfin=2
Nia7 pg vref ot vss nmos_lvt l=40n nfin=2
Nia8 pg vref ot vss nmos_lvt l=40n nfin=2
Nib1 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib2 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib3 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib4 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib5 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib6 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib7 ob vrt ot vss nmos_lvt l=40n nfin=2
Nib8 ob vrt ot vss nmos_lvt l=40n nfin=2
Rot ot vss {6k*rfac}
Npoa1 pg ob vdd vdd pmos_lvt l=40n nfin=1
Npoa2 pg ob vdd vdd pmos_lvt l=40n nfin=1
Npob1 ob ob vdd vdd pmos_lvt l=40n nfin=1
Npob2 ob ob vdd vdd pmos_lvt l=40n nfin=1
Ccp pg vdd {100f*cfac}

* filter the reference's gate lines
* Every share copies pg, nf or vtap, so their noise reached all 400 line units through vpb. 0.5 pF
* on each took the vpb term of the jitter estimate at ss from 326 to 218 fs. The reference amplifier
* slews these a few microamperes at a time, so the stage now starts in about 46 ns at ss instead of
* 3.6 ns; the logic's park of 32 logic cycles (53.3 ns at 2.4 GHz) covers that start.
Cfpg pg vdd {0.5p*cfac}
Cfnf nf vss {0.5p*cfac}
Cfvtap vtap vss {0.5p*cfac}

* start the reference
* The loop can also rest with no current. While vrt is low, su pulls pg down, and once vrt passes
* about 0.15 V the wide Nnsu holds su near vss against the weak pull-up.
Npsu su vrt vdd vdd pmos_lvt l=200n nfin=1
Nnsu su vrt vss vss nmos_lvt l=20n nfin=8
Nsu pg su vss vss nmos_lvt l=20n nfin=2

* copy the fixed share, five times into rep
* Six copies for the fixed share and nine for the steered tail. With more of the current steered
* by vctrl, band 0 at ss spans about 1.30 to 1 in delay between the check levels (1.20 with nine
* fixed and six steered copies), so that adjacent bands tile there by more than the dies spread.
Rpf1 vdd sf1 {13.33k*rfac}
Npf1 nf pg sf1 vdd pmos_lvt l=40n nfin=3
Rpf2 vdd sf2 {13.33k*rfac}
Npf2 nf pg sf2 vdd pmos_lvt l=40n nfin=3
Rpf3 vdd sf3 {13.33k*rfac}
Npf3 nf pg sf3 vdd pmos_lvt l=40n nfin=3
Rpf4 vdd sf4 {13.33k*rfac}
Npf4 nf pg sf4 vdd pmos_lvt l=40n nfin=3
Rpf5 vdd sf5 {13.33k*rfac}
Npf5 nf pg sf5 vdd pmos_lvt l=40n nfin=3
Rpf6 vdd sf6 {13.33k*rfac}
Npf6 nf pg sf6 vdd pmos_lvt l=40n nfin=3
Nnd1 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd2 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd3 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd4 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd5 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd6 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd7 nf nf snd vss nmos_lvt l=40n nfin=6
Nnd8 nf nf snd vss nmos_lvt l=40n nfin=6
Rnd snd vss {1.5k*rfac}

* steer the slow-end share against vtap
* The vtap side (Npra) takes the tail as vctrl rises past vtap (about 0.2 V), so this share
* carries the slope from 0 V to about 0.35 V, where nmos_lvt is still off. Its current is set by
* the tail, not by vdd.
Rpt1 vdd st1 {13.33k*rfac}
Npt1 tl pg st1 vdd pmos_lvt l=40n nfin=3
Rpt2 vdd st2 {13.33k*rfac}
Npt2 tl pg st2 vdd pmos_lvt l=40n nfin=3
Rpt3 vdd st3 {13.33k*rfac}
Npt3 tl pg st3 vdd pmos_lvt l=40n nfin=3
Rpt4 vdd st4 {13.33k*rfac}
Npt4 tl pg st4 vdd pmos_lvt l=40n nfin=3
Rpt5 vdd st5 {13.33k*rfac}
Npt5 tl pg st5 vdd pmos_lvt l=40n nfin=3
Rpt6 vdd st6 {13.33k*rfac}
Npt6 tl pg st6 vdd pmos_lvt l=40n nfin=3
Rpt7 vdd st7 {13.33k*rfac}
Npt7 tl pg st7 vdd pmos_lvt l=40n nfin=3
Rpt8 vdd st8 {13.33k*rfac}
Npt8 tl pg st8 vdd pmos_lvt l=40n nfin=3
Rpt9 vdd st9 {13.33k*rfac}
Npt9 tl pg st9 vdd pmos_lvt l=40n nfin=3
Rpl tl spl {0.5k*rfac}
Rpr tl spr {0.5k*rfac}
Npla1 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla2 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla3 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla4 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla5 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla6 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla7 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npla8 vss vctrl spl vdd pmos_lvt l=20n nfin=8
Npra1 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra2 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra3 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra4 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra5 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra6 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra7 ns vtap spr vdd pmos_lvt l=20n nfin=8
Npra8 ns vtap spr vdd pmos_lvt l=20n nfin=8
Nns1 ns ns sns vss nmos_lvt l=40n nfin=4
Nns2 ns ns sns vss nmos_lvt l=40n nfin=4
Nns3 ns ns sns vss nmos_lvt l=40n nfin=4
Nns4 ns ns sns vss nmos_lvt l=40n nfin=4
Nns5 ns ns sns vss nmos_lvt l=40n nfin=4
Nns6 ns ns sns vss nmos_lvt l=40n nfin=4
Nns7 ns ns sns vss nmos_lvt l=40n nfin=4
Nns8 ns ns sns vss nmos_lvt l=40n nfin=4
Rns sns vss {1.5k*rfac}

* sink both shares from rep
* rep follows vdd. Wide, degenerated mirrors keep that from pulling their currents.
* 1.5 kohm drops about 90 mV at tt and still leaves the sinks saturated at the fast end at ss.
Nno1 rep nf sno1 vss nmos_lvt l=40n nfin=48
Rno1 sno1 vss {1.5k*rfac}
Nno2 rep nf sno2 vss nmos_lvt l=40n nfin=48
Rno2 sno2 vss {1.5k*rfac}
Nno3 rep nf sno3 vss nmos_lvt l=40n nfin=48
Rno3 sno3 vss {1.5k*rfac}
Nno4 rep nf sno4 vss nmos_lvt l=40n nfin=48
Rno4 sno4 vss {1.5k*rfac}
Nno5 rep nf sno5 vss nmos_lvt l=40n nfin=48
Rno5 sno5 vss {1.5k*rfac}
Nms1 rep ns sms1 vss nmos_lvt l=40n nfin=32
Rms1 sms1 vss {1.5k*rfac}
Nms2 rep ns sms2 vss nmos_lvt l=40n nfin=32
Rms2 sms2 vss {1.5k*rfac}
Nms3 rep ns sms3 vss nmos_lvt l=40n nfin=32
Rms3 sms3 vss {1.5k*rfac}
Nms4 rep ns sms4 vss nmos_lvt l=40n nfin=32
Rms4 sms4 vss {1.5k*rfac}
Nms5 rep ns sms5 vss nmos_lvt l=40n nfin=32
Rms5 sms5 vss {1.5k*rfac}

* add the fast-end share
Nta1 rep vctrl ta vss nmos_lvt l=20n nfin=7
Nta2 rep vctrl ta vss nmos_lvt l=20n nfin=7
Nta3 rep vctrl ta vss nmos_lvt l=20n nfin=7
Nta4 rep vctrl ta vss nmos_lvt l=20n nfin=7
Rta ta vss {1k*rfac}

* load every local net
Cwvpb vpb vss {cwire}
Cwrep rep vss {cwire}
Cwfd fd vss {cwire}
Cwvp2 vp2 vss {cwire}
Cwxd xd vss {cwire}
Cwvref vref vss {cwire}
Cwxm xm vss {cwire}
Cwvrt vrt vss {cwire}
Cwvtap vtap vss {cwire}
Cwpg pg vss {cwire}
Cwot ot vss {cwire}
Cwob ob vss {cwire}
Cwsu su vss {cwire}
Cwnf nf vss {cwire}
Cwsnd snd vss {cwire}
Cwtl tl vss {cwire}
Cwspl spl vss {cwire}
Cwspr spr vss {cwire}
Cwns ns vss {cwire}
Cwsns sns vss {cwire}
Cwsno1 sno1 vss {cwire}
Cwsno2 sno2 vss {cwire}
Cwsno3 sno3 vss {cwire}
Cwsno4 sno4 vss {cwire}
Cwsno5 sno5 vss {cwire}
Cwsms1 sms1 vss {cwire}
Cwsms2 sms2 vss {cwire}
Cwsms3 sms3 vss {cwire}
Cwsms4 sms4 vss {cwire}
Cwsms5 sms5 vss {cwire}
Cwta ta vss {cwire}
Cwsr1 sr1 vss {cwire}
Cwsr2 sr2 vss {cwire}
Cwsr3 sr3 vss {cwire}
Cwsr4 sr4 vss {cwire}
Cwsr5 sr5 vss {cwire}
Cwsr6 sr6 vss {cwire}
Cwsr7 sr7 vss {cwire}
Cwsr8 sr8 vss {cwire}
Cwsr9 sr9 vss {cwire}
Cwsr10 sr10 vss {cwire}
Cwsr11 sr11 vss {cwire}
Cwsr12 sr12 vss {cwire}
Cwsr13 sr13 vss {cwire}
Cwsr14 sr14 vss {cwire}
Cwsr15 sr15 vss {cwire}
Cwsr16 sr16 vss {cwire}
Cwsr17 sr17 vss {cwire}
Cwsr18 sr18 vss {cwire}
Cwsr19 sr19 vss {cwire}
Cwsr20 sr20 vss {cwire}
Cwsr21 sr21 vss {cwire}
Cwsr22 sr22 vss {cwire}
Cwsr23 sr23 vss {cwire}
Cwsr24 sr24 vss {cwire}
Cwsr25 sr25 vss {cwire}
Cwsd1 sd1 vss {cwire}
Cwsd2 sd2 vss {cwire}
Cwsm1 sm1 vss {cwire}
Cwsm2 sm2 vss {cwire}
Cwsm3 sm3 vss {cwire}
Cwsm4 sm4 vss {cwire}
Cwsm5 sm5 vss {cwire}
Cwsm6 sm6 vss {cwire}
Cwsm7 sm7 vss {cwire}
Cwsm8 sm8 vss {cwire}
Cwsf1 sf1 vss {cwire}
Cwsf2 sf2 vss {cwire}
Cwsf3 sf3 vss {cwire}
Cwsf4 sf4 vss {cwire}
Cwsf5 sf5 vss {cwire}
Cwsf6 sf6 vss {cwire}
Cwst1 st1 vss {cwire}
Cwst2 st2 vss {cwire}
Cwst3 st3 vss {cwire}
Cwst4 st4 vss {cwire}
Cwst5 st5 vss {cwire}
Cwst6 st6 vss {cwire}
Cwst7 st7 vss {cwire}
Cwst8 st8 vss {cwire}
Cwst9 st9 vss {cwire}
.ends dactap_vtoi
