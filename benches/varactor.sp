dco varactor: fine bank units in both states under a tank-like swing
xdut tp tn t0 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 t1 vdd 0 dco_fine_bank
vdd vdd 0 {vdd}

* antiphase 10 GHz drive at the tank's common mode and swing
vp sp 0 sin({0.48*vdd} 0.42 10g 0 0 0)
vn sn 0 sin({0.48*vdd} 0.42 10g 0 0 180)
rp sp tp 1
rn sn tn 1

* code 0 (all units on), code 1 (unit 0 off), code 15 (all off), 6 ns each
vt0 st0 0 pwl(0 0 6n 0 6.05n {vdd})
vt1 st1 0 pwl(0 0 12n 0 12.05n {vdd})
rt0 st0 t0 100
rt1 st1 t1 100

.tran 0.5p 18n
.control
set wr_singlescale
save i(vp) i(vn)
foreach supply 1.14 1.20 1.26
  alterparam vdd = $supply
  reset
  run
  let w = 2*pi*1e10
  let iin = (i(vn) - i(vp)) / 2
  let iq = iin * cos(w*time)
  let ii = iin * sin(w*time)
  meas tran q0 integ iq from=4n to=6n
  meas tran p0 integ ii from=4n to=6n
  meas tran q1 integ iq from=10n to=12n
  meas tran p1 integ ii from=10n to=12n
  meas tran q15 integ iq from=16n to=18n
  meas tran p15 integ ii from=16n to=18n
  * per node: c = iq / (a w), g = ii / a, over a 2 ns window
  let a = 0.42
  let c0 = q0 / 1n / (a*w) * 1e15
  let c1 = q1 / 1n / (a*w) * 1e15
  let c15 = q15 / 1n / (a*w) * 1e15
  let q_on = q0 / p0
  let q_off = q15 / p15
  let unit0 = c0 - c1
  let unit_mean = (c0 - c15) / 15
  if $supply = 1.14
    set tag = vdd114
  end
  if $supply = 1.20
    set tag = vdd120
  end
  if $supply = 1.26
    set tag = vdd126
  end
  echo "c_bank_on_ff_$tag = $&c0"
  echo "c_bank_off_ff_$tag = $&c15"
  echo "c_unit0_ff_$tag = $&unit0"
  echo "c_unit_mean_ff_$tag = $&unit_mean"
  echo "q_bank_on_$tag = $&q_on"
  echo "q_bank_off_$tag = $&q_off"
  destroy all
end
.endc
.end
