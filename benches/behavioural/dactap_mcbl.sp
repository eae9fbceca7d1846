* behavioural MCBL element
.subckt dactap_mcbl in out vpb b0 b1 b2 vdd vss
* source current of the measured unit, about 350 uA/V below 0.43 V
Bsa vdd outb i = max(0, 350u*(0.43 - v(vpb)))*tanh((v(vdd) - v(outb))/0.05)
Bna outb vss i = 5m*v(outb)*bhv_hi(v(in))
Bsb vdd out i = max(0, 350u*(0.43 - v(vpb)))*tanh((v(vdd) - v(out))/0.05)
Bnb out vss i = 5m*v(out)*bhv_hi(v(outb))
Ca outb vss 7f
Cb out vss 7f
* band capacitors through ideal switches
Sa0 outb xa0 b0 vss bhv_sw
Sa1 outb xa1 b1 vss bhv_sw
Sa2 outb xa2 b2 vss bhv_sw
Sb0 out xb0 b0 vss bhv_sw
Sb1 out xb1 b1 vss bhv_sw
Sb2 out xb2 b2 vss bhv_sw
Cxa0 xa0 vss 1.2f
Cxa1 xa1 vss 2.4f
Cxa2 xa2 vss 4.8f
Cxb0 xb0 vss 1.2f
Cxb1 xb1 vss 2.4f
Cxb2 xb2 vss 4.8f
.model bhv_sw sw(vt={vdd/2} ron=100 roff=1g)
.ends dactap_mcbl
