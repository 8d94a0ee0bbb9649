.subckt dco_digitizer in out en kick vdd vss

* input coupling, four times each gate
xcp in gp cap_cmim w=18.5u l=18.5u ; 0.51 pf against about 0.13 pf of pmos gate
xcn in gn cap_cmim w=12.2u l=12.2u ; 0.22 pf against about 0.06 pf of nmos gate
xrgp vbp gp vss rppd w=0.5u l=12u ; about 6.3k, five times less loss on the tank than 1.2k, xmbp shorts it after kick
xrgn vbn gn vss rppd w=0.5u l=12u ; matches xrgp

* inverter
xmp out gp vdd vdd sg13_lv_pmos w=64u l=0.13u ng=24 ; charges the top's gate, its current set by the replica
xmn out gn nf vss sg13_lv_nmos w=29u l=0.13u ng=10 ; 16.6 times xmnr, so the falling edge keeps pace with the rising one at ss
xmf nf run_buf vss vss sg13_lv_nmos w=120u l=0.13u ng=40 ; footer, 0.9 ps of lag against 400 um, 3.5 ps at 40 um

* reference, (vdd - vgs) over rppd
xmh hdr en_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; off with en
xrref hdr href vss rppd w=0.5u l=12u ; with xrref2 about 50 ua at tt, 0.44 of the former 10 um, into a diode of half the width
xrref2 href nref vss rppd w=0.5u l=12u ; matches xrref
xmnref nref nref vss vss sg13_lv_nmos w=4u l=0.13u ; low density, so the sinks below stay saturated at 0.25 v; the mirrors run 10% below their former currents
xmns vbp nref vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ; pmos replica current
xmns2 pref nref vss vss sg13_lv_nmos w=4u l=0.13u ; feeds the pmos reference, one unit as xmnref
xmpref pref pref vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; low density, so xmpm stays saturated 0.25 v below vdd
xmpm dpm pref vdd vdd sg13_lv_pmos w=44u l=0.13u ng=11 ; nmos replica current, 44 um so both edges lag alike at ss 85 c

* replicas, one sixteenth of the inverter
xmpr dpr vbp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; sets vbp, same finger as xmp
xmsr vbp en dpr vss sg13_lv_nmos w=4u l=0.13u ng=2 ; switch in the drain, so its drop leaves vsg alone
xmnr vbn vbn nrf vss sg13_lv_nmos w=1.75u l=0.13u ; sets vbn
xmnrf nrf en vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 ; one sixteenth of xmf, same drop
xmsm vbn en_b dpm vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; off with en
xcdp vbp vss cap_cmim w=18u l=18u ; 0.5 pf, holds vbp against the gate current through xrgp
xcdn vbn vss cap_cmim w=18u l=18u ; matches xcdp

* state with en low, no path from vdd
xmzp vbp en_b vss vss sg13_lv_nmos w=1u l=0.13u ; vbp and gp low, so the inverter holds out high
xmzr nref en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmzq pref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmzn vbn en vdd vdd sg13_lv_pmos w=1u l=0.13u ; vbn high, so xmnr pulls it down hard when en rises

* run = en and not kick
xmie en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnie en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u
xmr1 run_p en_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmr2 run kick run_p vdd sg13_lv_pmos w=1.2u l=0.13u
xnr1 run en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnr2 run kick vss vss sg13_lv_nmos w=0.3u l=0.13u
xmih hold run vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnih hold run vss vss sg13_lv_nmos w=0.6u l=0.13u
xmib run_buf hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; drives the footer gate
xnib run_buf hold vss vss sg13_lv_nmos w=2u l=0.13u

* boost window, from kick until about 2.5 ns after its fall
xmkd1 kd run vdd vdd sg13_lv_pmos w=1u l=0.13u ; set hard while run is low, so a second enable starts the same way
xrkd kd kx vss rppd w=0.5u l=70u ; about 36k
xmkd2 kx run vss vss sg13_lv_nmos w=1u l=0.13u
xckd kd vss cap_cmim w=8u l=8u ; about 100 ff
xmkd3 kd_b kd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnkd3 kd_b kd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmb1 boost_p kd_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmb2 boost en_b boost_p vdd sg13_lv_pmos w=1.2u l=0.13u
xnb1 boost kd_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb2 boost en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmbb boost_b boost vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnbb boost_b boost vss vss sg13_lv_nmos w=0.6u l=0.13u
xmbs boost_s boost_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; fast edge for the wide switches
xnbs boost_s boost_b vss vss sg13_lv_nmos w=2u l=0.13u
xmbt boost_t boost_s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xnbt boost_t boost_s vss vss sg13_lv_nmos w=0.6u l=0.13u

* boost replicas, four and two times the replicas at their density
* they hold the gates while the tank's common mode rises 0.5 v after the release. the source into vbn
* is cut one gate delay after the nmos diode, so vbn steps up, which xmnr corrects quickly.
xmprs dprs vbp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ; four times xmpr
xmsrs vbp boost_s dprs vss sg13_lv_nmos w=8u l=0.13u ng=4
xmnss dnss nref vss vss sg13_lv_nmos w=72u l=0.13u ng=18 ; 3.6 times xmns, sets vbp within 10 mv of its running value
xmsns vbp boost_s dnss vss sg13_lv_nmos w=40u l=0.13u ng=10
xmpms dpms pref vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; 2.2 times xmpm
xmsms vbn boost_t dpms vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmnrs vbn vbn nrfs vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ; two times xmnr, same finger
xmnrfs nrfs boost_s vss vss sg13_lv_nmos w=15u l=0.13u ng=6
xmbp gp boost_s vbp vss sg13_lv_nmos w=32u l=0.13u ng=16 ; shorts xrgp, 4 ps less shift at 1.5 ns than 4 um
xmbn gn boost_b vbn vdd sg13_lv_pmos w=32u l=0.13u ng=16 ; shorts xrgn

.ends dco_digitizer
