div testbench

.include circuits/divider.spice
.include circuits/vco.spice

.param settle=20n stop=50n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vchain vdd_chain 0 {vdd}
iref vdd iref 20u
xbias iref ib_tail ib1 ib2 ib3 ib_peak ib_buf vdd 0 bias

* OSCILLATOR
* Band 0 with vctrl at the pump's low end (0.45 V) is the fastest the tank
* runs in lock. Tail code 15 is the lowest code that calibration chose at any
* corner, so the chain sees the least swing that it meets in lock.
xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 vco
vvctrl vctrl 0 0.45
vband b0 0 0
rb1 b1 b0 1k
rb2 b2 b0 1k
rb3 b3 b0 1k
vtail t0 0 {vdd}
rt1 t1 t0 1k
rt2 t2 t0 1k
rt3 t3 t0 1k
vtail4 t4 0 0

* A noiseless transient does not leave the balanced point, so a 0.4 pC pulse
* across the tank starts the oscillator, as in the osc bench.
ikick p n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)

* TANK LOADS
xbuf p n out_p out_n ib_buf vdd 0 outbuf
coutp out_p 0 100f
coutn out_n 0 100f
xpeak p n 0 pd_out ib_peak vdd 0 peak
cpd pd_out 0 7.3f      $ synchroniser input and 50 um to the logic

* CHAIN
xdiv p n fb ib1 ib2 ib3 vdd_chain 0 divider

* FEEDBACK LOAD
* The PFD is here as the load on fb, with ref held low.
xpfd 0 fb up dn phase_bad phase_early vdd 0 pfd

* INITIAL STATE
* The CML latches start balanced and a noiseless transient keeps them there,
* so each stage is kicked out of it. The lock run presets the same nets.
.ic v(xdiv.xcml4g.masterp)={vdd} v(xdiv.xcml4g.mastern)={vdd-0.5}
.ic v(xdiv.xcml2g.masterp)={vdd} v(xdiv.xcml2g.mastern)={vdd-0.5}

.options method=trap
.save v(p) v(n) v(xdiv.clk2g_p) v(xdiv.clk2g_n) v(xdiv.clk1g_p) v(xdiv.clk1g_n)
+ v(xdiv.clk1g) v(xdiv.clk500m) v(fb) i(vchain)
.tran 4p {stop} {settle}

.control
run
let tank = v(p) - v(n)
let stage1 = v(xdiv.clk2g_p) - v(xdiv.clk2g_n)
let stage2 = v(xdiv.clk1g_p) - v(xdiv.clk1g_n)
let clk1g = v(xdiv.clk1g)
let clk500m = v(xdiv.clk500m)
let fb = v(fb)
let current = -i(vchain)
set wr_singlescale
set wr_vecnames
wrdata div.txt tank stage1 stage2 clk1g clk500m fb current
.endc
.end
