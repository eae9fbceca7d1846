dactap V-to-I start testbench
.include header.spice
.include cells.spice

* ramp the supplies together
Vsup vdds 0 pwl(0 0 200p {vdd})
Vctl vctrl 0 0.35

Xbias vdds vbn vdds 0 dactap_bias
Xdut vctrl vbn vpb vdds 0 dactap_vtoi

* load vpb with the doubled line's units
Vlump dlump 0 0.3
Rlump vdds slump {17.24*rfac}
Nlump dlump vpb slump vdds pmos_lvt l=20n nfin=696

* read the element current on one 5-unit source
Vprobe dprobe 0 0.25
Rp1 vdds sp1 {6k*rfac}
Rp2 vdds sp2 {6k*rfac}
Rp3 vdds sp3 {6k*rfac}
Rp4 vdds sp4 {6k*rfac}
Rp5 vdds sp5 {6k*rfac}
Np1 dprobe vpb sp1 vdds pmos_lvt l=20n nfin=2
Np2 dprobe vpb sp2 vdds pmos_lvt l=20n nfin=2
Np3 dprobe vpb sp3 vdds pmos_lvt l=20n nfin=2
Np4 dprobe vpb sp4 vdds pmos_lvt l=20n nfin=2
Np5 dprobe vpb sp5 vdds pmos_lvt l=20n nfin=2

.options method=trap
.control
tran 5p 300n 0 50p uic
let tlast = time[length(time) - 1]
echo "start: reached $&tlast s"
meas tran ifinal avg i(Vprobe) from=280n to=300n
let error = abs(i(Vprobe) - ifinal)
let band = 0.02 * abs(ifinal)
meas tran tstart when error=$&band cross=last
let start_ns = tstart * 1e9
echo "i_final_ua = $&ifinal"
echo "start_ns = $&start_ns"
.endc
.end
