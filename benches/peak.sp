peak detector and comparator on the oscillator, tail codes 8 to 31
.include circuits/vco.spice

.param band=7 code=8 vc=0.9
.param settle=15n cycle=16n
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param t0={code-2*floor(code/2)} t1={floor(code/2)-2*floor(code/4)} t2={floor(code/4)-2*floor(code/8)}
.param t3={floor(code/8)-2*floor(code/16)} t4={floor(code/16)}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 20u
xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd vss bias

* CODE LINES
vb0 b0s 0 {b0*vdd}
vb1 b1s 0 {b1*vdd}
vb2 b2s 0 {b2*vdd}
vb3 b3s 0 {b3*vdd}
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k
rb3 b3s b3 1k
vt0 t0s 0 {t0*vdd}
vt1 t1s 0 {t1*vdd}
vt2 t2s 0 {t2*vdd}
vt3 t3s 0 {t3*vdd}
vt4 t4s 0 {t4*vdd}
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
vvc vcs 0 {vc}
rvc vcs vctrl 2k

* OSCILLATOR AND TANK LOADS
xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail vdd vss vco
xdiv1 p n d1p d1n ib_div1 vdd vss cml_div2_4g
xdiv2 d1p d1n d2p d2n ib_div2 vdd vss cml_div2_2g
cd2p d2p vss 5f                      $ cml2cmos input pair and wire, not in this bench
cd2n d2n vss 5f
xbuf p n outp outn ib_buf vdd vss outbuf
cop outp vss 100f
con outn vss 100f

* Start-up kick. A noiseless transient does not start a symmetric oscillator,
* so 0.1 pC is pushed through the tank once the latch has been cleared.
ikick n p pulse(0 1m 1.5n 20p 20p 80p 1)

* LOGIC
* pd_clk is high for one logic cycle. The first pulse, before the kick,
* clears the latch, so a high read can only come from the second.
vclk clks 0 pwl(0 0 0.1n 0 0.2n {vdd} 2.1n {vdd} 2.2n 0
+ {settle} 0 {settle+0.1n} {vdd} {settle+cycle} {vdd} {settle+cycle+0.1n} 0)
xclk clks vss vss vdd vdd pd_clk sky130_fd_sc_hd__buf_2
xpeak p n pd_clk pd_out ib_peak vdd vss peak
xsync pd_out vss vss vdd vdd sync sky130_fd_sc_hd__inv_1    $ input of the logic's synchroniser, not in this bench
cpd pd_out vss 5f                    $ 50 um to the logic

.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(p) v(n) v(pd_out) v(pd_clk)
let code = 8
while code <= 31
  alterparam code = $&code
  reset
  * from 2 ns before pd_clk to 1.5 ns after the read, at 50 steps a cycle
  tran 5p 32.5n 13n 5p
  wrdata peak_{$&code}.txt v(p) v(n) v(pd_out) v(pd_clk)
  let code = code + 1
end
.endc
.end
