.subckt dco_ctrl_harness clk rst_n enable band fine0 fine1 fine2 fine3 band_q
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ vdd vss

* input pins, estimated pin and wire load
cpin_clk clk vss 4f
cpin_rst_n rst_n vss 4f
cpin_enable enable vss 4f
cpin_band band vss 4f
cpin_fine0 fine0 vss 4f
cpin_fine1 fine1 vss 4f
cpin_fine2 fine2 vss 4f
cpin_fine3 fine3 vss 4f

* thresholds at mid-rail
* in_low equals in_high so that a slow edge never passes through x, which
* icarus would count as a second clock edge. The bridges and d_cosim default
* to 1 ns delays, so each is set to its 1 ps floor and the kit cells give the
* delay.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(enable vss) %vd(band vss)
+ %vd(fine3 vss) %vd(fine2 vss) %vd(fine1 vss) %vd(fine0 vss)]
+ [clk_d rst_n_d enable_d band_d fine3_d fine2_d fine1_d fine0_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=1p fall_delay=1p

* vectors are passed msb first, so fine3 and therm14 lead their groups
* signoff fills in $ROOT, and the vvp comes from make rtl. A missing vvp is
* reported only by icarus and leaves every output low, so a deck must check
* that the outputs follow.
actrl [clk_d rst_n_d enable_d band_d fine3_d fine2_d fine1_d fine0_d]
+ [band_q_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d
+ therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dco_ctrl.vvp"]
+ delay=1p

* flop outputs as edges of real slope
* the levels follow the vdd parameter, not the vdd port, so a bench that
* moves its supply must move the parameter with it.
aoutputs [band_q_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d
+ therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d]
+ [%vd(band_q_a vss) %vd(therm14_a vss) %vd(therm13_a vss) %vd(therm12_a vss)
+ %vd(therm11_a vss) %vd(therm10_a vss) %vd(therm9_a vss) %vd(therm8_a vss)
+ %vd(therm7_a vss) %vd(therm6_a vss) %vd(therm5_a vss) %vd(therm4_a vss)
+ %vd(therm3_a vss) %vd(therm2_a vss) %vd(therm1_a vss) %vd(therm0_a vss)] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=40p t_fall=40p

* estimated wire load
cwire_band_q band_q_a vss 2f
cwire_therm0 therm0_a vss 2f
cwire_therm1 therm1_a vss 2f
cwire_therm2 therm2_a vss 2f
cwire_therm3 therm3_a vss 2f
cwire_therm4 therm4_a vss 2f
cwire_therm5 therm5_a vss 2f
cwire_therm6 therm6_a vss 2f
cwire_therm7 therm7_a vss 2f
cwire_therm8 therm8_a vss 2f
cwire_therm9 therm9_a vss 2f
cwire_therm10 therm10_a vss 2f
cwire_therm11 therm11_a vss 2f
cwire_therm12 therm12_a vss 2f
cwire_therm13 therm13_a vss 2f
cwire_therm14 therm14_a vss 2f

* output drivers, x1 like the output stage of a flop
xdrive_band_q band_q band_q_a vdd vss sg13g2_buf_1
xdrive_therm0 therm0 therm0_a vdd vss sg13g2_buf_1
xdrive_therm1 therm1 therm1_a vdd vss sg13g2_buf_1
xdrive_therm2 therm2 therm2_a vdd vss sg13g2_buf_1
xdrive_therm3 therm3 therm3_a vdd vss sg13g2_buf_1
xdrive_therm4 therm4 therm4_a vdd vss sg13g2_buf_1
xdrive_therm5 therm5 therm5_a vdd vss sg13g2_buf_1
xdrive_therm6 therm6 therm6_a vdd vss sg13g2_buf_1
xdrive_therm7 therm7 therm7_a vdd vss sg13g2_buf_1
xdrive_therm8 therm8 therm8_a vdd vss sg13g2_buf_1
xdrive_therm9 therm9 therm9_a vdd vss sg13g2_buf_1
xdrive_therm10 therm10 therm10_a vdd vss sg13g2_buf_1
xdrive_therm11 therm11 therm11_a vdd vss sg13g2_buf_1
xdrive_therm12 therm12 therm12_a vdd vss sg13g2_buf_1
xdrive_therm13 therm13 therm13_a vdd vss sg13g2_buf_1
xdrive_therm14 therm14 therm14_a vdd vss sg13g2_buf_1

.ends dco_ctrl_harness
