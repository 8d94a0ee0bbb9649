.subckt dco_buffer inp inn outp outn vbn vdd vss

* input coupling
xccp inp gate_p cap_cmim w=5u l=5u ; 38 ff, about 17 ff in series with the gate
xccn inn gate_n cap_cmim w=5u l=5u ; matches xccp
xrbp gate_p gate_bias vss rppd w=0.5u l=10u ; 5.2k, far above the gate reactance
xrbn gate_n gate_bias vss rppd w=0.5u l=10u ; matches xrbp

* gate bias above the tank common mode
xrcm vdd gate_bias vss rppd w=0.5u l=5u ; 2.7k for a 0.25 v drop
xmcm gate_bias vbn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; half the reference current

* pair, loads and tail
xm1 outn gate_p tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u ; near full switching, input cap in budget
xm2 outp gate_n tail vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=3.04p ps=17.52u pd=17.52u ; matches xm1
xrln vdd outn vss rppd w=2u l=1u ; 165 ohm, 0.38 v full swing
xrlp vdd outp vss rppd w=2u l=1u ; matches xrln
xmt tail vbn vss vss sg13_lv_nmos w=56u l=0.13u ng=14 ; 14 units, 2.3 ma at typical

* estimated wire loads
cwgp gate_p vss 3f
cwgn gate_n vss 3f
cwbias gate_bias vss 2f
cwtail tail vss 5f
.ends dco_buffer
