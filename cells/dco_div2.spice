.subckt dco_div2 clkp clkn divp divn vbn vdd vss

* clock coupling
* the clock devices have their sources on vss and take their bias from vbn through the coupling,
* so a stacked clock pair never has to share headroom with the data pair above it at 1.08 v
xckp clkp clock_p cap_cmim w=8u l=8u ; 96 ff, passes about half the clock to the gates
xckn clkn clock_n cap_cmim w=8u l=8u ; matches xckp
xrkp clock_p vbn vss rppd w=0.5u l=2u ; 1.2k, ten times the clock net reactance
xrkn clock_n vbn vss rppd w=0.5u l=2u ; matches xrkp

* master latch, transparent on clkp
xma1 master_n divn master_sample vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u ; low density for gm, hot corners
xma2 master_p divp master_sample vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u ; matches xma1
xmb1 master_n master_p master_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u ; hold gain above 1 at ss 85 c
xmb2 master_p master_n master_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u ; matches xmb1
xmc1 master_sample clock_p vss vss sg13_lv_nmos w=18u l=0.13u ng=4 ; 4.5 units, 1.75 ma per latch at typical
xmc2 master_hold clock_n vss vss sg13_lv_nmos w=18u l=0.13u ng=4 ; matches xmc1
xrm1 vdd master_p vss rppd w=2u l=2.8u ; 400 ohm, latch gain at the hot corners
xrm2 vdd master_n vss rppd w=2u l=2.8u ; matches xrm1

* slave latch, transparent on clkn
xsa1 divn master_p slave_sample vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u ; as xma1
xsa2 divp master_n slave_sample vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u ; as xma1
xsb1 divn divp slave_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u ; as xmb1
xsb2 divp divn slave_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u ; as xmb1
xsc1 slave_sample clock_n vss vss sg13_lv_nmos w=18u l=0.13u ng=4 ; as xmc1
xsc2 slave_hold clock_p vss vss sg13_lv_nmos w=18u l=0.13u ng=4 ; as xmc1
xrs1 vdd divp vss rppd w=2u l=2.8u ; as xrm1
xrs2 vdd divn vss rppd w=2u l=2.8u ; as xrm1

* estimated wire loads
cwckp clock_p vss 4f
cwckn clock_n vss 4f
cwmp master_p vss 5f
cwmn master_n vss 5f
cwms master_sample vss 3f
cwmh master_hold vss 3f
cwss slave_sample vss 3f
cwsh slave_hold vss 3f
.ends dco_div2
