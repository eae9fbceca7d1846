* dactap lock detector
.subckt dactap_lockdet ck ref up dn inwin ckok vdd vss

* input inverters
Npiu upb up vdd vdd pmos_lvt l=20n nfin=1
Nniu upb up vss vss nmos_lvt l=20n nfin=1
Npid dnb dn vdd vdd pmos_lvt l=20n nfin=1
Nnid dnb dn vss vss nmos_lvt l=20n nfin=1

* pulse or
* The pull-down is split into two stacks in opposite order, so up alone and
* dn alone see the same stack node and give the same window.
Npo1 po upb vdd vdd pmos_lvt l=20n nfin=2
Npo2 po dnb vdd vdd pmos_lvt l=20n nfin=2
Nno1 po upb no1 vss nmos_lvt l=20n nfin=1
Nno2 no1 dnb vss vss nmos_lvt l=20n nfin=1
Nno3 po dnb no2 vss nmos_lvt l=20n nfin=1
Nno4 no2 upb vss vss nmos_lvt l=20n nfin=1

* window delay
* Plain inverters set the window, so it follows the gate delay of the PFD
* reset path over corners.
Npd1 d1 po vdd vdd pmos_lvt l=20n nfin=2
Nnd1 d1 po vss vss nmos_lvt l=20n nfin=2
Npd2 d2 d1 vdd vdd pmos_lvt l=20n nfin=1
Nnd2 d2 d1 vss vss nmos_lvt l=20n nfin=1
Npd3 d3 d2 vdd vdd pmos_lvt l=20n nfin=1
Nnd3 d3 d2 vss vss nmos_lvt l=20n nfin=1
Npd4 d4 d3 vdd vdd pmos_lvt l=20n nfin=1
Nnd4 d4 d3 vss vss nmos_lvt l=20n nfin=1
Npd5 d5 d4 vdd vdd pmos_lvt l=20n nfin=1
Nnd5 d5 d4 vss vss nmos_lvt l=20n nfin=1
Npd6 d6 d5 vdd vdd pmos_lvt l=20n nfin=1
Nnd6 d6 d5 vss vss nmos_lvt l=20n nfin=1

* stretch the clock pulse
* These two stages are fast on the leading edge and slow on the trailing
* edge. The clock stays high long enough to write the slave for a 20 ps pulse.
Npd9 d9 d6 vdd vdd pmos_lvt l=20n nfin=1
Nnd9 d9 d6 vss vss nmos_lvt l=20n nfin=2
Npd10 d10 d9 vdd vdd pmos_lvt l=20n nfin=2
Nnd10 d10 d9 vss vss nmos_lvt l=20n nfin=1

* flip-flop clocks
Npd11 clkb d10 vdd vdd pmos_lvt l=20n nfin=2
Nnd11 clkb d10 vss vss nmos_lvt l=20n nfin=2
Npd12 clk clkb vdd vdd pmos_lvt l=20n nfin=1
Nnd12 clk clkb vss vss nmos_lvt l=20n nfin=1

* trim loads, set the window to 27 ps at tt (24 ps with both pulses)
* Six stages and 0.15 fF put the window both pulses see 4 to 8 ps over the
* PFD's aligned pulse at every corner: a static error of 4 ps reads in, and
* a lock pinned at a rail 3% short of the period reads out. 0.3 fF lost
* 20 ps pulses at ss.
* Capacitors, not gates tied across vss, which leave the model's internal node singular at the operating point.
Ctr4 d4 vss {0.15f*cfac}
Ctr6 d6 vss {0.15f*cfac}

* master data
* A separate inverter feeds the master, because the open master on d2 made
* short pulses die in the delay line at ss.
Npt data d1 vdd vdd pmos_lvt l=20n nfin=2
Nnt data d1 vss vss nmos_lvt l=20n nfin=2

* master latch, open while clk is low
Npm1 data clk m vdd pmos_lvt l=20n nfin=1
Nnm1 data clkb m vss nmos_lvt l=20n nfin=1
Npm2 mb m vdd vdd pmos_lvt l=20n nfin=1
Nnm2 mb m vss vss nmos_lvt l=20n nfin=1
Npm3 mf1 mb vdd vdd pmos_lvt l=20n nfin=1
Npm4 m clkb mf1 vdd pmos_lvt l=20n nfin=1
Nnm4 m clk mf2 vss nmos_lvt l=20n nfin=1
Nnm3 mf2 mb vss vss nmos_lvt l=20n nfin=1

* slave latch, open while d10 is high
* A clocked inverter from m feeds the slave, so the slave cannot kick the
* master back (a transmission gate here gave 6 ps of hysteresis). The slave
* closes on d10 falling, one stage before the master opens on clkb rising,
* to avoid race-through.
Nps1 si1 m vdd vdd pmos_lvt l=20n nfin=1
Nps2 s clkb si1 vdd pmos_lvt l=20n nfin=1
Nns2 s d10 si2 vss nmos_lvt l=20n nfin=1
Nns1 si2 m vss vss nmos_lvt l=20n nfin=1
Nps3 sb s vdd vdd pmos_lvt l=20n nfin=1
Nns3 sb s vss vss nmos_lvt l=20n nfin=1
Nps4 sf1 sb vdd vdd pmos_lvt l=20n nfin=1
Nps5 s d10 sf1 vdd pmos_lvt l=20n nfin=1
Nns5 s clkb sf2 vss nmos_lvt l=20n nfin=1
Nns4 sf2 sb vss vss nmos_lvt l=20n nfin=1

* window output
Npw inwin sb vdd vdd pmos_lvt l=20n nfin=1
Nnw inwin sb vss vss nmos_lvt l=20n nfin=1

* clock presence
* Each half of ck clears one node that a resistor charges. A node left to
* charge for about 1.1 ns (1.5 ns time constant) drops ckok, within five
* periods at 2.4 GHz at ss. At 1.6 GHz the nodes stay below a quarter of vdd.
Npk ckb ck vdd vdd pmos_lvt l=20n nfin=1
Nnk ckb ck vss vss nmos_lvt l=20n nfin=1
Rha vdd ha {150k*rfac}
Rhb vdd hb {150k*rfac}
Cha ha vss {10f*cfac}
Chb hb vss {10f*cfac}
Nca ha ck vss vss nmos_lvt l=20n nfin=2
Ncb hb ckb vss vss nmos_lvt l=20n nfin=2

* presence threshold
* Double pmos fins bring the threshold of the nor up to about vdd/2.
Npc1 pc1 ha vdd vdd pmos_lvt l=20n nfin=2
Npc2 ok0 hb pc1 vdd pmos_lvt l=20n nfin=2
Nnc1 ok0 ha vss vss nmos_lvt l=20n nfin=1
Nnc2 ok0 hb vss vss nmos_lvt l=20n nfin=1

* presence output
Npb1 ok1 ok0 vdd vdd pmos_lvt l=20n nfin=1
Nnb1 ok1 ok0 vss vss nmos_lvt l=20n nfin=1
Npb2 ckok ok1 vdd vdd pmos_lvt l=20n nfin=1
Nnb2 ckok ok1 vss vss nmos_lvt l=20n nfin=1

* wire load on every local net
Cwupb upb vss {cwire}
Cwdnb dnb vss {cwire}
Cwpo po vss {cwire}
Cwno1 no1 vss {cwire}
Cwno2 no2 vss {cwire}
Cwd1 d1 vss {cwire}
Cwd2 d2 vss {cwire}
Cwdata data vss {cwire}
Cwd3 d3 vss {cwire}
Cwd4 d4 vss {cwire}
Cwd5 d5 vss {cwire}
Cwd6 d6 vss {cwire}
Cwd9 d9 vss {cwire}
Cwd10 d10 vss {cwire}
Cwclkb clkb vss {cwire}
Cwclk clk vss {cwire}
Cwm m vss {cwire}
Cwmb mb vss {cwire}
Cwmf1 mf1 vss {cwire}
Cwmf2 mf2 vss {cwire}
Cwsi1 si1 vss {cwire}
Cwsi2 si2 vss {cwire}
Cws s vss {cwire}
Cwsb sb vss {cwire}
Cwsf1 sf1 vss {cwire}
Cwsf2 sf2 vss {cwire}
Cwinwin inwin vss {cwire}
Cwckb ckb vss {cwire}
Cwha ha vss {cwire}
Cwhb hb vss {cwire}
Cwpc1 pc1 vss {cwire}
Cwok0 ok0 vss {cwire}
Cwok1 ok1 vss {cwire}
Cwckok ckok vss {cwire}
.ends dactap_lockdet
