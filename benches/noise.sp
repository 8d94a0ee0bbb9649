dco noise: leeson estimate from the loaded tank in ac and the core's .noise
.include cells/dco_top.spice
.include benches/ip_load.inc

xdut en band t8 t8 t8 t8 t8 t8 t8 t8 t0 t0 t0 t0 t0 t0 t0 0 divp divn vdd 0 dco_top

* code 8, low band
vband band 0 0
vt8 t8 0 {vdd}
vt0 t0 0 0

* enable pin, its dc level set by the control block
.param enable=1
ven ens 0 dc {enable*vdd} pwl(0 0 1n 0 1.05n {vdd})
ren ens en 100

* differential current probe across the tank
iprobe xdut.tn xdut.tp dc 0 ac 1
rprobe xdut.tn xdut.tp 1meg

* pair replica on copies of its pin voltages, own supply
etp rtp 0 xdut.tp 0 1
etn rtn 0 xdut.tn 0 1
eg1 rg1 0 xdut.xcore.g1 0 1
eg2 rg2 0 xdut.xcore.g2 0 1
egp1 rgp1 0 xdut.xcore.gp1 0 1
egp2 rgp2 0 xdut.xcore.gp2 0 1
ebias rbias 0 xdut.xcore.bias 0 1
eenb renb 0 xdut.xcore.en_b 0 1
xreplica rtp rtn rg1 rg2 rgp1 rgp2 rbias renb rvdd 0 dco_pair
vreplica rvdd 0 {vdd}

* lone rppd for the noise check
icheck 0 rcheck dc 0 ac 1
xrcheck rcheck 0 0 rppd w=1u l=4u

.control
* Method. The pair's small-signal conductance at its enabled operating point is taken from a replica
* driven by copies of its pin voltages and removed from the tank admittance, which leaves the loaded
* tank (inductor, banks, digitizers, buffer, wires) with the pair's capacitance. Enable low is no
* substitute because the start-up device then holds tn low. Its 3 dB bandwidth gives Q_L and its peak
* gives f0 and Rp. The core's .noise at the same operating point, referred to the probe current, is
* the total noise current at the tank, so F = total / (4kT/Rp). The amplitude comes from a 20 ns
* transient after enable. The post applies Leeson's formula with no flicker corner, and the result is
* an estimate because ngspice has no periodic noise analysis.
set wr_singlescale
set wr_vecnames

* loaded tank
ac lin 601 7g 13g
let z_re = real(v(xdut.tp) - v(xdut.tn))
let z_im = imag(v(xdut.tp) - v(xdut.tn))
let ypair = (i(etn) - i(etp)) / (2 * (v(xdut.tp) - v(xdut.tn)))
let ypair_re = real(ypair)
let ypair_im = imag(ypair)
wrdata noise_ac.dat z_re z_im ypair_re ypair_im
destroy all

* tank noise current
noise v(xdut.tp, xdut.tn) iprobe lin 61 7g 13g
setplot previous
let inoise = inoise_spectrum
wrdata noise_spectrum.dat inoise
destroy all

* rppd noise check at 1 MHz
noise v(rcheck) icheck lin 2 1meg 2meg
setplot previous
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise_rppd.dat inoise onoise
destroy all

* amplitude after enable
alterparam enable=0
reset
save v(xdut.tp) v(xdut.tn)
* 2 ps steps with the trapezoidal method set in signoff/dco.toml, which reads a frequency as gear does at
* 1 ps (doc/notes, "measure: the time step reads the frequency low, and trapezoidal integration at 2 ps reads it as gear does at 1 ps")
tran 2p 31n
let tp = v(xdut.tp)
let tn = v(xdut.tn)
wrdata noise_tran.dat tp tn
.endc
.end
