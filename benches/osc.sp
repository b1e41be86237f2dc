osc testbench

.include circuits/vco.spice

* Tail code 15 is the code that the startup bench's calibration chooses at typical.
.param band=0 tail_code=15
.param b0={band-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
.param t0={tail_code-2*floor(tail_code/2)} t1={floor(tail_code/2)-2*floor(tail_code/4)} t2={floor(tail_code/4)-2*floor(tail_code/8)}
.param t3={floor(tail_code/8)-2*floor(tail_code/16)} t4={floor(tail_code/16)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias
xc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode of cml2cmos, which is not in this bench

* CODE LINES
* Each code line is a source behind 1 kohm, about the output resistance of the logic's
* drivers. It gives the same static level as a kit buffer and simulates far faster.
vb0 b0_src 0 {b0*vdd}
vb1 b1_src 0 {b1*vdd}
vb2 b2_src 0 {b2*vdd}
vb3 b3_src 0 {b3*vdd}
vt0 t0_src 0 {t0*vdd}
vt1 t1_src 0 {t1*vdd}
vt2 t2_src 0 {t2*vdd}
vt3 t3_src 0 {t3*vdd}
vt4 t4_src 0 {t4*vdd}
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rt0 t0_src t0 1k
rt1 t1_src t1 1k
rt2 t2_src t2 1k
rt3 t3_src t3 1k
rt4 t4_src t4 1k

* CONTROL VOLTAGE
* The ramp drives the loop filter at cp, so vctrl sees R3 as in the loop.
* The rows read the bands from 0.45 to 1.35 V and the slope one point
* beyond, so the points run from 0.35 to 1.45 V. The varactor gates lag the
* ramp by up to 0.15 V, and the readings are moved back by that offset, so the
* ramp runs from 0.3 to 1.65 V to give every point a full 50 mV window.
vramp cp 0 pwl(0 0.3 5n 0.3 42.54n 1.65 47.5n 1.65)
xfilter cp vctrl 0 filter

* OSCILLATOR
xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 vco

* A noiseless transient does not leave the balanced point, so a 0.4 pC pulse
* across the tank starts the oscillator. The ramp waits 5 ns for the swing
* and the tail to settle. At slow_hot, whose band 15 starts slowest, a 10 ns
* wait gave every figure within 0.3 % of this one.
ikick p n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)

* TANK LOADS
xdiv p n div_p div_n ib_div1 vdd 0 cml_div2_4g
xdiv2 div_p div_n div2_p div2_n ib_div2 vdd 0 cml_div2_2g
cdiv2p div2_p 0 10f       $ input of cml2cmos, which is not in this bench
cdiv2n div2_n 0 10f
xpeak p n pd_clk pd_out ib_peak vdd 0 peak
vclk clk_src 0 0
rclk clk_src pd_clk 1k    $ detector parked, pd_clk held low
cpd pd_out 0 2f           $ synchroniser input
xbuf p n out_p out_n ib_buf vdd 0 outbuf
coutp out_p 0 100f
coutn out_n 0 100f

* RUNS
* The step gives each band about 51 points in a cycle at its highest
* frequency at fast_cold, 4 ps in band 0 and 4.9 ps in band 15. A run stops
* at 43 ns, when vctrl less a gate lag of up to 0.15 V is past 1.5 V and so
* beyond the last point's window.
* The gates settle through 21 kohm in about 40 ns, slower than the ramp, so
* gate_offset (their mean offset from the bias) is written with vctrl. The
* varactors see the same voltages when settled at vctrl - gate_offset.
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=8
save v(p) v(n) v(vctrl) v(xvco.xbank.gp) v(xvco.xbank.gn) v(xvco.xbank.vg)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam band=$code
  reset
  let step = 4e-12*(1 + 0.015*$code)
  tran $&step 43n 4n $&step
  let vd = v(p) - v(n)
  let gate_offset = (v(xvco.xbank.gp) + v(xvco.xbank.gn)) / 2 - v(xvco.xbank.vg)
  wrdata osc_band{$code}.txt vd v(vctrl) gate_offset
  destroy all
end
.endc
.end
