cml: bias, buffer and divide-by-2 driven by a tank-like differential sine

* supplies, one per block
vbias vdd_bias 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdiv vdd_div 0 {vdd}
vload vdd_load 0 {vdd}

* enable
ven en_src 0 dc {vdd} pulse(0 {vdd} 0.2n 50p 50p 1 2)
ren en_src en 100

* tank nodes through 60 ohm
* the phase ramp steps the input from 10 to 9.3 to 10.75 ghz without a phase jump
vphase phase 0 pwl(0 0 6.4n 64 8.6n 84.46 10.8n 108.11)
btp tp_sine 0 v = 0.55 + 0.45 * sin(2 * pi * v(phase))
btn tn_sine 0 v = 0.55 - 0.45 * sin(2 * pi * v(phase))
vacp tp_src tp_sine dc 0 ac 1
vacn tn_src tn_sine dc 0 ac 1 180
rtp tp_src tp 60
rtn tn_src tn 60

xbias vbn en vdd_bias 0 dco_bias
xbuf tp tn ckp ckn vbn vdd_buf 0 dco_buffer
xdiv ckp ckn divp divn vbn vdd_div 0 dco_div2

* buffer to divider wiring
cwp ckp 0 5f
cwn ckn 0 5f

* divider load
cdp divp 0 10f
cdn divn 0 10f
xlpp outp divp vdd_load vdd_load sg13_lv_pmos w=1.12u l=0.13u ng=1
xlpn outp divp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xlnp outn divn vdd_load vdd_load sg13_lv_pmos w=1.12u l=0.13u ng=1
xlnn outn divn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1

* start-up kick on one divider output
* the deck is exactly symmetric, so without it the latches can sit metastable where noise would tip them
vkick kick 0 pulse(0 {vdd} 3n 20p 20p 1 2)
ckickp kick divp 2f
ckickn 0 divn 2f

.control
set num_threads=1
save tp tn ckp ckn divp divn vacp#branch vbias#branch vbuf#branch vdiv#branch xdiv.master_sample xdiv.master_hold xdiv.slave_sample xdiv.slave_hold xbuf.tail

* input capacitance, small signal with the bias on
ac lin 1 10g 10g
let cin_ff = -1e15 * imag(vacp#branch / v(tp)) / (2 * pi * 10e9)
let rin_kohm = -1e-3 / real(vacp#branch / v(tp))
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"

tran 1p 10.8n 0 1p
let vin = v(tp) - v(tn)
let vout = v(divp) - v(divn)
let vclk = v(ckp) - v(ckn)

* one window for each input frequency, after the divider has settled or relocked
set tags = ( _10g00 _9g30 _10g75 )
set starts = ( 5n 7.1n 9.3n )
set stops = ( 6.4n 8.6n 10.8n )
let k = 1
while k < 4
  set tag = $tags[$&k]
  if k = 1
    set tag = ""
  end
  set from = $starts[$&k]
  set to = $stops[$&k]

  * frequencies over 12 input and 6 output periods, crossing 50 mV up to keep noise out
  meas tran tin_a$tag when vin=0.05 rise=1 td=$from
  meas tran tin_b$tag when vin=0.05 rise=13 td=$from
  meas tran tout_a$tag when vout=0.05 rise=1 td=$from
  meas tran tout_b$tag when vout=0.05 rise=7 td=$from
  let f_in = 12 / (tin_b{$tag} - tin_a{$tag})
  let f_div = 6 / (tout_b{$tag} - tout_a{$tag})
  let f_div_ghz = f_div / 1e9
  let ratio = f_div / f_in
  echo "f_div_ghz$tag = $&f_div_ghz"
  echo "ratio$tag = $&ratio"

  * swings, differential peak
  meas tran vout_hi$tag max vout from=$from to=$to
  meas tran vout_lo$tag min vout from=$from to=$to
  meas tran vclk_hi$tag max vclk from=$from to=$to
  meas tran vclk_lo$tag min vclk from=$from to=$to
  let div_swing = (vout_hi{$tag} - vout_lo{$tag}) / 2
  let clk_swing = (vclk_hi{$tag} - vclk_lo{$tag}) / 2
  echo "div_swing_v$tag = $&div_swing"
  echo "clk_swing_v$tag = $&clk_swing"

  * supply currents
  meas tran ibias$tag avg vbias#branch from=$from to=$to
  meas tran ibuf$tag avg vbuf#branch from=$from to=$to
  meas tran idiv$tag avg vdiv#branch from=$from to=$to
  let i_bias_ma = -1e3 * ibias{$tag}
  let i_buf_ma = -1e3 * ibuf{$tag}
  let i_div_ma = -1e3 * idiv{$tag}
  echo "i_bias_ma$tag = $&i_bias_ma"
  echo "i_buf_ma$tag = $&i_buf_ma"
  echo "i_div_ma$tag = $&i_div_ma"

  * headroom of the latch clock devices and the buffer tail
  meas tran vds_ms_lo$tag min v(xdiv.master_sample) from=$from to=$to
  meas tran vds_mh_lo$tag min v(xdiv.master_hold) from=$from to=$to
  meas tran vds_ss_lo$tag min v(xdiv.slave_sample) from=$from to=$to
  meas tran vds_sh_lo$tag min v(xdiv.slave_hold) from=$from to=$to
  meas tran vds_ms_avg$tag avg v(xdiv.master_sample) from=$from to=$to
  meas tran vds_tail_avg$tag avg v(xbuf.tail) from=$from to=$to
  let vds_clk_min = min(min(vds_ms_lo{$tag}, vds_mh_lo{$tag}), min(vds_ss_lo{$tag}, vds_sh_lo{$tag}))
  let vds_clk_avg = vds_ms_avg{$tag}
  let vds_tail = vds_tail_avg{$tag}
  echo "vds_clk_min_v$tag = $&vds_clk_min"
  echo "vds_clk_avg_v$tag = $&vds_clk_avg"
  echo "vds_buf_tail_v$tag = $&vds_tail"
  let k = k + 1
end

* input capacitance, large signal, from the fundamental over 14 periods at 10 ghz
let iin = -vacp#branch
linearize v(tp) iin
let tw = time[5000,6399]
let vw = v(tp)[5000,6399]
let iw = iin[5000,6399]
let w = 2 * pi * 10e9
let vcos = mean(vw * cos(w * tw))
let vsin = mean(vw * sin(w * tw))
let icos = mean(iw * cos(w * tw))
let isin = mean(iw * sin(w * tw))
let cin_large_ff = 1e15 * (vsin * icos - vcos * isin) / (vcos * vcos + vsin * vsin) / w
echo "cin_large_ff = $&cin_large_ff"

* leakage with en held low
destroy all
alter @ven[pulse] = [ 0 0 0.2n 50p 50p 1 2 ]
tran 1p 1n 0 1p
meas tran ioff_bias avg vbias#branch from=0.5n to=1n
meas tran ioff_buf avg vbuf#branch from=0.5n to=1n
meas tran ioff_div avg vdiv#branch from=0.5n to=1n
let i_off_ua = -1e6 * (ioff_bias + ioff_buf + ioff_div)
echo "i_off_ua = $&i_off_ua"
.endc

.end
