dactap bias testbench
.include header.spice
.include cells.spice

* The default abstol lets Newton chase nanoamp leakage noise in the kit models at low supply, so it is raised to 10 pA.
.options method=trap abstol=1e-11

* ramp the supply at power-up, then step it five percent down and up
Vsup vdd 0 pwl(0 0 1n {vdd} 100n {vdd} 101n {0.95*vdd} 130n {0.95*vdd} 131n {1.05*vdd} 160n {1.05*vdd})
Vss vss 0 0

* hold en high from power-up, low from 30 to 60 ns
Ven enraw 0 pwl(0 0 1n {vdd} 30n {vdd} 30.02n 0 60n 0 60.02n {vdd} 100n {vdd} 101n {0.95*vdd} 130n {0.95*vdd} 131n {1.05*vdd})
Ren enraw en 150

Xbias en vbn vdd vss dactap_bias

* couple a full-swing edge into vbn through 1 fF
* That is about three times the gate-drain charge of the 24 load fins.
Vagg agg 0 pwl(0 0 115n 0 115.02n {0.95*vdd})
Cagg agg vbn 1f

* copy the reference current
Nmir dmir vbn vss vss nmos_lvt l=40n nfin=2
Vmir dmir 0 0.35

* load vbn like the pump and V-to-I mirrors
Vld dld 0 0.35
Nld1 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld2 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld3 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld4 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld5 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld6 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld7 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld8 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld9 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld10 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld11 dld vbn vss vss nmos_lvt l=40n nfin=2
Nld12 dld vbn vss vss nmos_lvt l=40n nfin=2

.control
echo bias: transient to 160 ns
tran 1p 160n 0 1p

* check that the run reached its stop time
let sim_end_ns = time[length(time)-1]*1e9
print sim_end_ns

let iref = -i(vmir)
let isup = -i(vsup)
let psup = isup*v(vdd)

* measure at nominal supply
echo bias: measuring
meas tran iref_avg avg iref from=25n to=30n
meas tran psup_avg avg psup from=25n to=30n
let i_ref_ua = iref_avg*1e6
let power_uw = psup_avg*1e6

* time the start from the beginning of the supply ramp
let errup = abs(iref - iref_avg)/iref_avg
meas tran tup when errup=0.02 cross=last from=0 to=30n
let startup_powerup_ns = tup*1e9

* measure the disabled supply current
meas tran ioff_avg avg isup from=50n to=60n
let off_current_ua = ioff_avg*1e6

* time the start from the en crossing at half supply
let enhalf = v(en) - v(vdd)/2
meas tran ten when enhalf=0 rise=1 from=55n
meas tran ifin avg iref from=95n to=100n
let erren = abs(iref - ifin)/ifin
meas tran tset when erren=0.02 cross=last from=60n to=100n
let startup_ns = (tset - ten)*1e9

* measure the kick from the aggressor
meas tran vbn_before find v(vbn) at=114.9n
meas tran vbn_peak max v(vbn) from=115n to=125n
let vbn_kick_mv = (vbn_peak - vbn_before)*1e3

* measure at low and high supply
meas tran ilow avg iref from=125n to=130n
meas tran ihigh avg iref from=155n to=160n
let i_ref_lowvdd_ua = ilow*1e6
let i_ref_highvdd_ua = ihigh*1e6

echo bias: figures
print i_ref_ua power_uw startup_ns startup_powerup_ns off_current_ua i_ref_lowvdd_ua i_ref_highvdd_ua vbn_kick_mv
.endc
.end
