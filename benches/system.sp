dco system: the whole ip under dco_ctrl, band 0 then band 1
.include cells/dco_top.spice
.include benches/ip_load.inc
.include $ROOT/benches/ctrl_harness.inc

xdut en band_q therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 0 divp divn vdd 0 dco_top

xctrl clk rst_n en band fine0 fine1 fine2 fine3 band_q
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vdd 0 dco_ctrl_harness

* 100 MHz reference, rising at 1 ns plus 10 ns steps, with a breakpoint at mid-rail
vclk clk_source 0 pwl(0 0 0.975n 0 1n {0.5*vdd} 1.025n {vdd} 5.95n {vdd} 5.975n {0.5*vdd} 6n 0 10n 0) r=0
rclk clk_source clk 200

* reset released inside at 11 ns, code 8 low band taken at 21 ns
vrst rst_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
rrst rst_source rst_n 200
vfine3 fine3_source 0 {vdd}
vfine2 fine2_source 0 0
vfine1 fine1_source 0 0
vfine0 fine0_source 0 0
rfine3 fine3_source fine3 200
rfine2 fine2_source fine2 200
rfine1 fine1_source fine1 200
rfine0 fine0_source fine0 200

* enable pin one edge after the word; band 1 is asked at 45 ns and taken at 61 ns, once dco_ctrl has held
* the word for three reference edges after enable
ven en_source 0 pwl(0 0 22n 0 22.05n {vdd})
ren en_source en 100
vband band_source 0 pwl(0 0 45n 0 45.05n {vdd})
rband band_source band 200

* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
* sparse lu: about 9% faster on a transient of the whole ip, with equal figures
.options klu
.tran 2p 80n
.control
save v(xdut.tp) v(xdut.tn) v(divp) v(divn) v(band_q)
run
* the logic's events repeat a time point with the trapezoidal method; put the waves on a 2 ps grid
linearize v(xdut.tp) v(xdut.tn) v(divp) v(divn)
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let divp = v(divp)
let divn = v(divn)
set wr_singlescale
set wr_vecnames
wrdata system.dat tp tn divp divn
.endc
.end
