dactap detector and start timing fit
* The clock, the detector's inputs and the start request follow edge tables that the fit
* writes beside this deck (timing_ck.txt, timing_ref.txt, timing_fb.txt, timing_start.txt: time
* and volts a line); the tran line's stop is set by the fit.

.include header.spice
.include cells.spice
.include parents.spice
.options method=trap abstol=1e-10 noopiter

* run, set by the fit
.param release=7.29e-10 ramp=100p tedge=20p

* Ramp the supply from zero, because the detector finds its operating point at full supply
* only by gmin stepping at ff.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* clock, detector inputs and start request
.model ckwave filesource (file="timing_ck.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
.model refwave filesource (file="timing_ref.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
.model fbwave filesource (file="timing_fb.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
.model startwave filesource (file="timing_start.txt" amploffset=[0] amplscale=[1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
Ack %vd([ckr 0]) ckwave
Rck ckr ck 50
Aref %vd([refr 0]) refwave
Rref refr refin 50
Afb %vd([fbr 0]) fbwave
Rfb fbr fbin 50
Astart %vd([startr 0]) startwave
Rstart startr start 1k

* divider reset, released once
Vdivrst divr 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+tedge} 0)
Rdivrst divr div_rst 1k

* detector path as in the core, elements at a fixed bias
Vpb vpb 0 0.1
Xin ck en_line en_ref lin refx vdd 0 dactap_inbuf
Xdr refin refd vpb 0 0 0 vdd 0 dactap_mcbl
Xdf fbin fb vpb 0 0 0 vdd 0 dactap_mcbl
Xpfd refd fb clr up upb dn dnb vdd 0 dactap_pfd
Xsc ck start up dn en_line en_ref clr late vdd 0 dactap_startctl
Xld ck refd up dn inwin ckok vdd 0 dactap_lockdet
Xdiv ck div_rst ck4 vdd 0 dactap_div4
Cck4 ck4 0 10f

* loads as the pump, next elements, phase generators and logic hang them
Nlupn vdd up 0 0 nmos_lvt l=20n nfin=4
Nlupp 0 up vdd vdd pmos_lvt l=20n nfin=2
Nlupbn vdd upb 0 0 nmos_lvt l=20n nfin=4
Nlupbp 0 upb vdd vdd pmos_lvt l=20n nfin=2
Nldnn vdd dn 0 0 nmos_lvt l=20n nfin=2
Nldnp 0 dn vdd vdd pmos_lvt l=20n nfin=4
Nldnbn vdd dnb 0 0 nmos_lvt l=20n nfin=2
Nldnbp 0 dnb vdd vdd pmos_lvt l=20n nfin=4
Nlrefdn vdd refd 0 0 nmos_lvt l=20n nfin=16
Nlfbn vdd fb 0 0 nmos_lvt l=20n nfin=18
Nlfbp 0 fb vdd vdd pmos_lvt l=20n nfin=2
Nllinn vdd lin 0 0 nmos_lvt l=20n nfin=16
Nlrefxn vdd refx 0 0 nmos_lvt l=20n nfin=16
Nlinwinn vdd inwin 0 0 nmos_lvt l=20n nfin=1
Nlinwinp 0 inwin vdd vdd pmos_lvt l=20n nfin=1
Nlckokn vdd ckok 0 0 nmos_lvt l=20n nfin=1
Nlckokp 0 ckok vdd vdd pmos_lvt l=20n nfin=1
Nllaten vdd late 0 0 nmos_lvt l=20n nfin=1
Nllatep 0 late vdd vdd pmos_lvt l=20n nfin=1

.control
save ck refd fb up dn inwin ckok en_line en_ref late ck4
tran 1p 5.0e-08 0 2p
wrdata timing.txt v(ck) v(refd) v(fb) v(up) v(dn) v(inwin) v(ckok) v(en_line) v(en_ref) v(late) v(ck4)
let reached = time[length(time)-1]
echo "reached = $&reached"
.endc
.end
