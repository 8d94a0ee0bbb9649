dco_ctrl harness, reset, hold on enable and follow
.include $ROOT/benches/ctrl_harness.inc

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecouple vdd 0 20p

* 100 MHz reference, rising through mid-rail at 5 ns plus 10 ns steps
* the edges carry a breakpoint at mid-rail because the adc bridge switches on
* the first time point past its threshold, which with a plain pulse adds up
* to one time step to the clock.
vclk clk_source 0 pwl(0 0 4.975n 0 5n {0.5*vdd} 5.025n {vdd} 9.95n {vdd} 9.975n {0.5*vdd} 10n 0) r=0
rclk clk_source clk 200

* control inputs, changed on falling clock edges
vrst rst_source 0 pwl(0 0 10n 0 10.05n {vdd})
venable enable_source 0 pwl(0 0 50n 0 50.05n {vdd})
rrst rst_source rst_n 200
renable enable_source enable 200

* band and fine words
* 1/15 in reset, 0/4 at 40 ns, 1/11 at 60 ns in the hold, 0/0 at 90 ns and
* 1/8 at 100 ns. Reset is released inside on the second edge after rst_n
* rises (25 ns), so the first word is taken at 35 ns.
vband band_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 90n {vdd} 90.05n 0 100n 0 100.05n {vdd})
vfine3 fine3_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 90n {vdd} 90.05n 0 100n 0 100.05n {vdd})
vfine2 fine2_source 0 pwl(0 {vdd} 60n {vdd} 60.05n 0)
vfine1 fine1_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 90n {vdd} 90.05n 0)
vfine0 fine0_source 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 90n {vdd} 90.05n 0)
rband band_source band 200
rfine3 fine3_source fine3 200
rfine2 fine2_source fine2 200
rfine1 fine1_source fine1 200
rfine0 fine0_source fine0 200

xctrl clk rst_n enable band fine0 fine1 fine2 fine3 band_q
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vdd 0 dco_ctrl_harness

* bank inputs, local inverter and wire
cband_q band_q 0 5f
ctherm0 therm0 0 5f
ctherm1 therm1 0 5f
ctherm2 therm2 0 5f
ctherm3 therm3 0 5f
ctherm4 therm4 0 5f
ctherm5 therm5 0 5f
ctherm6 therm6 0 5f
ctherm7 therm7 0 5f
ctherm8 therm8 0 5f
ctherm9 therm9 0 5f
ctherm10 therm10 0 5f
ctherm11 therm11 0 5f
ctherm12 therm12 0 5f
ctherm13 therm13 0 5f
ctherm14 therm14 0 5f

.control
set lines = ( band_q therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 )
set bridges = ( xctrl.band_q_a xctrl.therm0_a xctrl.therm1_a xctrl.therm2_a xctrl.therm3_a xctrl.therm4_a xctrl.therm5_a xctrl.therm6_a xctrl.therm7_a xctrl.therm8_a xctrl.therm9_a xctrl.therm10_a xctrl.therm11_a xctrl.therm12_a xctrl.therm13_a xctrl.therm14_a )
save supply clk $lines $bridges
tran 20p 120n

let rail = vecmax(v(supply))
let half = 0.5*rail
let high = 0.9*rail
let low = 0.1*rail

* steady windows, kind 0 reset, 1 follow, 2 hold
compose window_start values 0.5n 36n 46n 50n 86n 96n 106n
compose window_stop values 35n 45n 50n 85n 95n 105n 120n
compose window_kind values 0 1 1 2 1 1 1
compose window_band values 0 1 0 0 1 0 1
compose window_fine values 0 15 4 4 11 0 8

let reset_errors = 0
let hold_errors = 0
let follow_errors = 0
foreach index 0 1 2 3 4 5 6
  let start = window_start[$index]
  let stop = window_stop[$index]
  let kind = window_kind[$index]
  let inside = (time ge start) * (time le stop)
  let position = -1
  foreach line $lines
    if position lt 0
      let expected = window_band[$index]
    else
      let expected = window_fine[$index] gt position
    end
    let top = vecmax(v($line) * inside)
    let bottom = vecmin(v($line) + 10 * (1 - inside))
    if expected
      let wrong = bottom lt high
    else
      let wrong = top gt low
    end
    if kind eq 0
      let reset_errors = reset_errors + wrong
    end
    if kind eq 1
      let follow_errors = follow_errors + wrong
    end
    if kind eq 2
      let hold_errors = hold_errors + wrong
    end
    let position = position + 1
  end
end

* lines showing the bridge's undefined level during reset
let reset_unknowns = 0
let inside = time le 35n
foreach bridge $bridges
  let middle = (v($bridge) gt 0.3*rail) * (v($bridge) lt 0.7*rail) * inside
  let reset_unknowns = reset_unknowns + (vecmax(middle) gt 0)
end

* clock to bank line, rising at the 85 ns edge and falling at 95 ns
meas tran delay_rise trig v(clk) val=$&half td=84n rise=1 targ v(therm10) val=$&half td=84n rise=1
meas tran delay_fall trig v(clk) val=$&half td=94n rise=1 targ v(therm10) val=$&half td=94n fall=1
let ctrl_delay_rise_ps = delay_rise / 1p
let ctrl_delay_fall_ps = delay_fall / 1p
let ctrl_delay_ps = max(ctrl_delay_rise_ps, ctrl_delay_fall_ps)

echo "reset_errors = $&reset_errors"
echo "reset_unknowns = $&reset_unknowns"
echo "hold_errors = $&hold_errors"
echo "follow_errors = $&follow_errors"
echo "ctrl_delay_rise_ps = $&ctrl_delay_rise_ps"
echo "ctrl_delay_fall_ps = $&ctrl_delay_fall_ps"
echo "ctrl_delay_ps = $&ctrl_delay_ps"
.endc

.end
