buffer testbench
.include circuits/vco.spice
.include circuits/divider.spice

.param band_code=7 tail_code=15 vctrl=0.9
.param settle=12n stop=16n

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vsense vdd vdd_buf 0           $ buffer current
iref vdd iref 20u

* BIAS
xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias

* CODES AND CONTROL VOLTAGE
vb0 b0_drive 0 {vdd*(floor(band_code/1)-2*floor(band_code/2))}
vb1 b1_drive 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vb2 b2_drive 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vb3 b3_drive 0 {vdd*(floor(band_code/8)-2*floor(band_code/16))}
rb0 b0_drive b0 1k             $ logic output
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k
vt0 t0_drive 0 {vdd*(floor(tail_code/1)-2*floor(tail_code/2))}
vt1 t1_drive 0 {vdd*(floor(tail_code/2)-2*floor(tail_code/4))}
vt2 t2_drive 0 {vdd*(floor(tail_code/4)-2*floor(tail_code/8))}
vt3 t3_drive 0 {vdd*(floor(tail_code/8)-2*floor(tail_code/16))}
vt4 t4_drive 0 {vdd*(floor(tail_code/16)-2*floor(tail_code/32))}
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
vvctrl vctrl_drive 0 {vctrl}
rvctrl vctrl_drive vctrl 2k    $ the filter's series resistor

* OSCILLATOR
xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail 0 vdd 0 vco

* A noiseless transient never leaves the symmetric balance point, so a 0.4 pC
* pulse across the tank starts the oscillator near its swing, as in the osc bench.
ikick p n pulse(0 2m 0.1n 0.05n 0.05n 0.2n 1)

* OTHER TANK LOADS
xdivider p n fb ib_div1 ib_div2 ib_c2c vdd 0 divider
cfb fb 0 5f                    $ PFD inputs
xpeak p n pd_clk pd_out ib_peak vdd 0 peak
vpd_clk pd_clk_drive 0 0       $ comparator idle
rpd_clk pd_clk_drive pd_clk 1k
cpd_out pd_out 0 2f            $ synchroniser input

* OUTPUT BUFFER
xoutbuf p n outp outn ib_buf vdd_buf 0 outbuf
xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92    $ 100 fF
xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

.options method=trap
.save v(outp) v(outn) i(vsense)
.tran 5p {stop} {settle} 5p

.control
run

* The mean is integrated here because a meas line would echo one more figure.
let charge = integ(i(vsense))
let last = length(time) - 1
let current_ma = 1e3 * (charge[last] - charge[0]) / (time[last] - time[0])
print current_ma

set wr_singlescale
set wr_vecnames
wrdata buffer.txt v(outp) v(outn)
.endc
.end
