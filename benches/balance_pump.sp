* dactap balance bench, held control voltage with the detector and pump

* supply and held control voltage
Vdd vdd 0 {vdd}
Vc hold 0 {vc}
Rhold hold vctrl 1

* bias, and vpb as the V-to-I gives it at vc
Xbias vdd vbn vdd 0 dactap_bias
Vpb vpb 0 {vpb}

* band and pump code
Vb0 b0 0 {vdd*(band-2*floor(band/2))}
Vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2 0 {vdd*floor(band/4)}
Vi0 i0 0 {vdd*(code-2*floor(code/2))}
Vi1 i1 0 {vdd*floor(code/2)}
Ven en 0 {vdd}
Vpark park 0 0
Vfast fast 0 0
Vslow slow 0 0
Vclr clr 0 0

* detector and pump
Xpfd fbr fb clr up upb dn dnb vdd 0 dactap_pfd
Xcp up upb dn dnb vbn i0 i1 en park fast slow vctrl vdd 0 dactap_cp
Cctrl vctrl 0 {0.35p*cfac}

* start control and lock detector gates on up and dn
Nsup vdd up 0 0 nmos_lvt l=20n nfin=1
Nsupp 0 up vdd vdd pmos_lvt l=20n nfin=1
Nsdn vdd dn 0 0 nmos_lvt l=20n nfin=1
Nsdnp 0 dn vdd vdd pmos_lvt l=20n nfin=1
Nlup vdd up 0 0 nmos_lvt l=20n nfin=1
Nlupp 0 up vdd vdd pmos_lvt l=20n nfin=1
Nldn vdd dn 0 0 nmos_lvt l=20n nfin=1
Nldnp 0 dn vdd vdd pmos_lvt l=20n nfin=1

* detector latches and pump cap chains at rest for the operating point
.ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd} v(xpfd.uz)=0 v(xpfd.dz)=0 v(xpfd.rst)=0
.ic v(xcp.upd)=0 v(xcp.dnbd)={vdd}
