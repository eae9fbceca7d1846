dactap short line, every band in turn at one vctrl
* A short line between real bias, V-to-I and receiver. Each band holds two periods, and its
* second edge through elements 1 to 4 (t0 to t4) is read. The bench script sets vctrl, the
* stop time, the band bits, the supply step and the bias point of each run; as written the
* deck runs at tt with vctrl at 0.35 V.

.include header.spice
.include cells.spice
.include parents.spice
.options method=trap abstol=1e-10 noopiter
.param vctrl=0.35 stop=6.74667e-09 step_at=6.74667e-09 step=0

* supply, clock and controls
Vdd vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at+20p} {vdd+step})
Vck ckr 0 pulse(0 {vdd} 50p 20p 20p 188.3333p 416.6667p)
Rck ckr ck 50
Ven en 0 {vdd}
Vb0 b0r 0 pwl(0.00000e+00 0.00000 9.13333e-10 0.00000 9.33333e-10 0.70000 1.74667e-09 0.70000 1.76667e-09 0.00000 2.58000e-09 0.00000 2.60000e-09 0.70000 3.41333e-09 0.70000 3.43333e-09 0.00000 4.24667e-09 0.00000 4.26667e-09 0.70000 5.08000e-09 0.70000 5.10000e-09 0.00000 5.91333e-09 0.00000 5.93333e-09 0.70000 6.74667e-09 0.70000)
Rb0 b0r b0 1k
Vb1 b1r 0 pwl(0.00000e+00 0.00000 9.13333e-10 0.00000 9.33333e-10 0.00000 1.74667e-09 0.00000 1.76667e-09 0.70000 2.58000e-09 0.70000 2.60000e-09 0.70000 3.41333e-09 0.70000 3.43333e-09 0.00000 4.24667e-09 0.00000 4.26667e-09 0.00000 5.08000e-09 0.00000 5.10000e-09 0.70000 5.91333e-09 0.70000 5.93333e-09 0.70000 6.74667e-09 0.70000)
Rb1 b1r b1 1k
Vb2 b2r 0 pwl(0.00000e+00 0.00000 9.13333e-10 0.00000 9.33333e-10 0.00000 1.74667e-09 0.00000 1.76667e-09 0.00000 2.58000e-09 0.00000 2.60000e-09 0.00000 3.41333e-09 0.00000 3.43333e-09 0.70000 4.24667e-09 0.70000 4.26667e-09 0.70000 5.08000e-09 0.70000 5.10000e-09 0.70000 5.91333e-09 0.70000 5.93333e-09 0.70000 6.74667e-09 0.70000)
Rb2 b2r b2 1k
Vc vctrl 0 {vctrl}

* bias, receiver, reference dummy, the line's dummy, elements 1 to 4 and its output dummy
Xbias en vbn vdd 0 dactap_bias
Xvtoi vctrl vbn vpb vdd 0 dactap_vtoi
Xin ck en en lin refx vdd 0 dactap_inbuf
Xdr refx refd vpb b0 b1 b2 vdd 0 dactap_mcbl
Xdl lin t0 vpb b0 b1 b2 vdd 0 dactap_mcbl
Xe1 t0 t1 vpb b0 b1 b2 vdd 0 dactap_mcbl
Xe2 t1 t2 vpb b0 b1 b2 vdd 0 dactap_mcbl
Xe3 t2 t3 vpb b0 b1 b2 vdd 0 dactap_mcbl
Xe4 t3 t4 vpb b0 b1 b2 vdd 0 dactap_mcbl
Xdo t4 tdo vpb b0 b1 b2 vdd 0 dactap_mcbl
* tap loads as in the line, two phgen inputs on each even tap
* Tap 0 takes its pair against the reference dummy as in the line. Without it
* element 1 ran 1.3 ps fast at tt and the short line 1.2% faster than the whole line.
Xgc t0 refd pc vdd 0 dactap_phgen
Xgd refd t0 pd vdd 0 dactap_phgen
Xga t2 t4 pa vdd 0 dactap_phgen
Xgb t4 t2 pb vdd 0 dactap_phgen
* one phase path with its buffer and sampler
Xba pa pha vdd 0 dactap_tapbuf
Xsa pha vdd 0 dactap_sampler

* Hold every cell at its level with the inputs low, and bias and V-to-I at their own
* operating point, for the operating point only. Under uic every device's internal nodes,
* which .ic cannot name, start at zero and kick the bias and V-to-I.
.ic v(xba.mid)={vdd}
.ic v(xdl.outb)={vdd}
.ic v(xdl.sa1)={vdd}
.ic v(xdl.sa2)={vdd}
.ic v(xdl.sa3)={vdd}
.ic v(xdl.sa4)={vdd}
.ic v(xdl.sa5)={vdd}
.ic v(xdl.sa6)={vdd}
.ic v(xdl.sa7)={vdd}
.ic v(xdl.sa8)={vdd}
.ic v(xdl.sa9)={vdd}
.ic v(xdl.sa10)={vdd}
.ic v(xdo.outb)={vdd}
.ic v(xdo.sa1)={vdd}
.ic v(xdo.sa2)={vdd}
.ic v(xdo.sa3)={vdd}
.ic v(xdo.sa4)={vdd}
.ic v(xdo.sa5)={vdd}
.ic v(xdo.sa6)={vdd}
.ic v(xdo.sa7)={vdd}
.ic v(xdo.sa8)={vdd}
.ic v(xdo.sa9)={vdd}
.ic v(xdo.sa10)={vdd}
.ic v(xdr.outb)={vdd}
.ic v(xdr.sa1)={vdd}
.ic v(xdr.sa2)={vdd}
.ic v(xdr.sa3)={vdd}
.ic v(xdr.sa4)={vdd}
.ic v(xdr.sa5)={vdd}
.ic v(xdr.sa6)={vdd}
.ic v(xdr.sa7)={vdd}
.ic v(xdr.sa8)={vdd}
.ic v(xdr.sa9)={vdd}
.ic v(xdr.sa10)={vdd}
.ic v(xe1.outb)={vdd}
.ic v(xe1.sa1)={vdd}
.ic v(xe1.sa2)={vdd}
.ic v(xe1.sa3)={vdd}
.ic v(xe1.sa4)={vdd}
.ic v(xe1.sa5)={vdd}
.ic v(xe1.sa6)={vdd}
.ic v(xe1.sa7)={vdd}
.ic v(xe1.sa8)={vdd}
.ic v(xe1.sa9)={vdd}
.ic v(xe1.sa10)={vdd}
.ic v(xe2.outb)={vdd}
.ic v(xe2.sa1)={vdd}
.ic v(xe2.sa2)={vdd}
.ic v(xe2.sa3)={vdd}
.ic v(xe2.sa4)={vdd}
.ic v(xe2.sa5)={vdd}
.ic v(xe2.sa6)={vdd}
.ic v(xe2.sa7)={vdd}
.ic v(xe2.sa8)={vdd}
.ic v(xe2.sa9)={vdd}
.ic v(xe2.sa10)={vdd}
.ic v(xe3.outb)={vdd}
.ic v(xe3.sa1)={vdd}
.ic v(xe3.sa2)={vdd}
.ic v(xe3.sa3)={vdd}
.ic v(xe3.sa4)={vdd}
.ic v(xe3.sa5)={vdd}
.ic v(xe3.sa6)={vdd}
.ic v(xe3.sa7)={vdd}
.ic v(xe3.sa8)={vdd}
.ic v(xe3.sa9)={vdd}
.ic v(xe3.sa10)={vdd}
.ic v(xe4.outb)={vdd}
.ic v(xe4.sa1)={vdd}
.ic v(xe4.sa2)={vdd}
.ic v(xe4.sa3)={vdd}
.ic v(xe4.sa4)={vdd}
.ic v(xe4.sa5)={vdd}
.ic v(xe4.sa6)={vdd}
.ic v(xe4.sa7)={vdd}
.ic v(xe4.sa8)={vdd}
.ic v(xe4.sa9)={vdd}
.ic v(xe4.sa10)={vdd}
.ic v(xga.kb)={vdd}
.ic v(xga.ra)={vdd}
.ic v(xga.rn)={vdd}
.ic v(xga.rx)={vdd}
.ic v(xga.sa)={vdd}
.ic v(xga.sp)={vdd}
.ic v(xga.sw)={vdd}
.ic v(xgb.kb)={vdd}
.ic v(xgb.ra)={vdd}
.ic v(xgb.rn)={vdd}
.ic v(xgb.rx)={vdd}
.ic v(xgb.sa)={vdd}
.ic v(xgb.sp)={vdd}
.ic v(xgb.sw)={vdd}
.ic v(xgc.kb)={vdd}
.ic v(xgc.ra)={vdd}
.ic v(xgc.rn)={vdd}
.ic v(xgc.rx)={vdd}
.ic v(xgc.sa)={vdd}
.ic v(xgc.sp)={vdd}
.ic v(xgc.sw)={vdd}
.ic v(xgd.kb)={vdd}
.ic v(xgd.ra)={vdd}
.ic v(xgd.rn)={vdd}
.ic v(xgd.rx)={vdd}
.ic v(xgd.sa)={vdd}
.ic v(xgd.sp)={vdd}
.ic v(xgd.sw)={vdd}
.ic v(xin.ckb)={vdd}
.ic v(xin.lin_b)={vdd}
.ic v(xin.ref_b)={vdd}
.ic v(xsa.d)={vdd/2}
.ic v(xsa.mid)={vdd/2}
.ic v(xsa.s)={vdd/2}
* bias and V-to-I at 0.35 V, tt
.ic v(vbn)=0.369937
.ic v(vpb)=0.094475
.ic v(xbias.enb)=0.000001
.ic v(xbias.nr)=0.104703
.ic v(xbias.vpg)=0.285754
.ic v(xbias.x)=0.007067
.ic v(xbias.xp)=0.258940
.ic v(xvtoi.fd)=0.373504
.ic v(xvtoi.nf)=0.352592
.ic v(xvtoi.ns)=0.392422
.ic v(xvtoi.ob)=0.382384
.ic v(xvtoi.ot)=0.036620
.ic v(xvtoi.pg)=0.232592
.ic v(xvtoi.rep)=0.347780
.ic v(xvtoi.sd1)=0.601008
.ic v(xvtoi.sd2)=0.601008
.ic v(xvtoi.sf1)=0.592862
.ic v(xvtoi.sf2)=0.592862
.ic v(xvtoi.sf3)=0.592862
.ic v(xvtoi.sf4)=0.592862
.ic v(xvtoi.sf5)=0.592862
.ic v(xvtoi.sf6)=0.592862
.ic v(xvtoi.sm1)=0.600327
.ic v(xvtoi.sm2)=0.600327
.ic v(xvtoi.sm3)=0.600327
.ic v(xvtoi.sm4)=0.600327
.ic v(xvtoi.sm5)=0.600327
.ic v(xvtoi.sm6)=0.600327
.ic v(xvtoi.sm7)=0.600327
.ic v(xvtoi.sm8)=0.600327
.ic v(xvtoi.sms1)=0.085788
.ic v(xvtoi.sms2)=0.085788
.ic v(xvtoi.sms3)=0.085788
.ic v(xvtoi.sms4)=0.085788
.ic v(xvtoi.sms5)=0.085788
.ic v(xvtoi.snd)=0.072336
.ic v(xvtoi.sno1)=0.072293
.ic v(xvtoi.sno2)=0.072293
.ic v(xvtoi.sno3)=0.072293
.ic v(xvtoi.sno4)=0.072293
.ic v(xvtoi.sno5)=0.072293
.ic v(xvtoi.sns)=0.086266
.ic v(xvtoi.spl)=0.516133
.ic v(xvtoi.spr)=0.489644
.ic v(xvtoi.sr1)=0.567414
.ic v(xvtoi.sr10)=0.567414
.ic v(xvtoi.sr11)=0.567414
.ic v(xvtoi.sr12)=0.567414
.ic v(xvtoi.sr13)=0.567414
.ic v(xvtoi.sr14)=0.567414
.ic v(xvtoi.sr15)=0.567414
.ic v(xvtoi.sr16)=0.567414
.ic v(xvtoi.sr17)=0.567414
.ic v(xvtoi.sr18)=0.567414
.ic v(xvtoi.sr19)=0.567414
.ic v(xvtoi.sr2)=0.567414
.ic v(xvtoi.sr20)=0.567414
.ic v(xvtoi.sr21)=0.567414
.ic v(xvtoi.sr22)=0.567414
.ic v(xvtoi.sr23)=0.567414
.ic v(xvtoi.sr24)=0.567414
.ic v(xvtoi.sr25)=0.567414
.ic v(xvtoi.sr3)=0.567414
.ic v(xvtoi.sr4)=0.567414
.ic v(xvtoi.sr5)=0.567414
.ic v(xvtoi.sr6)=0.567414
.ic v(xvtoi.sr7)=0.567414
.ic v(xvtoi.sr8)=0.567414
.ic v(xvtoi.sr9)=0.567414
.ic v(xvtoi.st1)=0.608110
.ic v(xvtoi.st2)=0.608110
.ic v(xvtoi.st3)=0.608110
.ic v(xvtoi.st4)=0.608110
.ic v(xvtoi.st5)=0.608110
.ic v(xvtoi.st6)=0.608110
.ic v(xvtoi.st7)=0.608110
.ic v(xvtoi.st8)=0.608110
.ic v(xvtoi.st9)=0.608110
.ic v(xvtoi.su)=0.009716
.ic v(xvtoi.ta)=0.060406
.ic v(xvtoi.tl)=0.518399
.ic v(xvtoi.vp2)=0.085184
.ic v(xvtoi.vref)=0.261856
.ic v(xvtoi.vrt)=0.259151
.ic v(xvtoi.vtap)=0.219282
.ic v(xvtoi.xd)=0.479640
.ic v(xvtoi.xm)=0.474446

.tran 0.5p {stop} 0 2p
.control
save ck lin t0 t2 t4 pa pha
run
wrdata line.txt v(ck) v(lin) v(t0) v(t2) v(t4) v(pa) v(pha)
let reached = time[length(time)-1]
echo "reached = $&reached"
.endc
.end
