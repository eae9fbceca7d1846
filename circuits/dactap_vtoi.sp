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
* The replica is diode-connected through this follower, so its drain sits about 0.25 V above vpb and
* the sinks below it keep their headroom when vpb falls to 30 mV at the fast end.
Nfo vdd rep vpb vss nmos_lvt l=20n nfin=60
Rfo vpb vss {1.5k*rfac}

* set the dominant pole on rep
Ccr rep vdd {200f*cfac}

* derive the fixed share
Rd1 vdd vfx {18k*rfac}
Rd2 vfx vss {8k*rfac}
Rsf vdd sf {1.45k*rfac}
Nfp nf vfx sf vdd pmos_lvt l=20n nfin=30
Nnd nf nf vss vss nmos_lvt l=40n nfin=12

* mirror it six times into rep
Nno1 rep nf vss vss nmos_lvt l=40n nfin=12
Nno2 rep nf vss vss nmos_lvt l=40n nfin=12
Nno3 rep nf vss vss nmos_lvt l=40n nfin=12
Nno4 rep nf vss vss nmos_lvt l=40n nfin=12
Nno5 rep nf vss vss nmos_lvt l=40n nfin=12
Nno6 rep nf vss vss nmos_lvt l=40n nfin=12

* subtract the slow-end share
* The PMOS transconductor carries the slope from 0.15 V to 0.35 V, where the NMOS one is still below threshold.
Rtp vdd tp {0.9k*rfac}
Ntp rep vctrl tp vdd pmos_lvt l=20n nfin=40

* add the fast-end share
Nta rep vctrl ta vss nmos_lvt l=20n nfin=20
Rta ta vss {1k*rfac}

* keep a floor from vbn
Nfl1 rep vbn vss vss nmos_lvt l=40n nfin=2
Nfl2 rep vbn vss vss nmos_lvt l=40n nfin=2

* load every local net
Cwvpb vpb vss {cwire}
Cwrep rep vss {cwire}
Cwvfx vfx vss {cwire}
Cwsf sf vss {cwire}
Cwnf nf vss {cwire}
Cwtp tp vss {cwire}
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
.ends dactap_vtoi
