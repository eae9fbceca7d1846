dactap div4 testbench
.include header.spice
.include cells.spice
.options method=trap
.param fck=2.4g

* supplies and stimulus
Vdd vdd 0 {vdd}
Vck ckr 0 pulse(0 {vdd} 50p 20p 20p {0.5/fck-20p} {1/fck})
Rck ckr ck 100
Cck ck 0 {cwire}
Vrst rstr 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Rrst rstr rst 1k
Xdut ck rst ck4 vdd 0 dactap_div4
Cload ck4 0 10f

.control
foreach f 2.4e9 3.0e9 1.6e9
  alterparam fck=$f
  reset
  tran 0.5p 14n
  meas tran t1 when v(ck4)=0.35 rise=3
  meas tran t2 when v(ck4)=0.35 rise=5
  meas tran tf when v(ck4)=0.35 fall=3
  meas tran t0 when v(ck4)=0.35 rise=1
  meas tran iavg avg i(vdd) from=4n to=14n
  let period_ps = (t2 - t1)/2*1e12
  let duty_pct = (tf - t1)/((t2 - t1)/2)*100
  let ratio = (t2 - t1)/2*$f
  let power_uw = -iavg*v(vdd)[0]*1e6
  echo "freq_hz = $f"
  echo "division_ratio = $&ratio"
  echo "duty_pct = $&duty_pct"
  echo "power_uw = $&power_uw"
end
.endc
.end
