div testbench

.include circuits/divider.spice

.param fin=4.9g swing=1.0        $ above band 0 at fast_cold, 4841 MHz at vctrl 0.45 V
.param settle=12n stop=42n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vchain vdd_chain 0 {vdd}
iref vdd iref 20u
xbias iref 0 ib1 ib2 ib3 0 0 vdd 0 bias     $ feeds for other blocks go to ground

* TANK STAND-IN
* A differential sine at the top band, at the tank's common mode and the low
* end of its swing (1.0 V peak differential), drives the chain through half
* the tank's 350 ohm parallel resistance on each side. It stands in for the
* oscillator's top band, and is listed as open until the oscillator drives it.
vtankp tank_p 0 sin({vdd/2} {swing/2} {fin} 0 0 0)
vtankn tank_n 0 sin({vdd/2} {swing/2} {fin} 0 0 180)
rtankp tank_p p 175
rtankn tank_n n 175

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
