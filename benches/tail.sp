tail testbench
* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u
xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias

* TAIL CODE LINES
* The code in volts is swept in whole steps, and each bit drives its line
* through a kit buffer as the logic does.
vcode code 0 0
bt4 t4_drive 0 v={vdd}*floor(v(code)/16+1e-3)
bt3 t3_drive 0 v={vdd}*(floor(v(code)/8+1e-3)-2*floor(v(code)/16+1e-3))
bt2 t2_drive 0 v={vdd}*(floor(v(code)/4+1e-3)-2*floor(v(code)/8+1e-3))
bt1 t1_drive 0 v={vdd}*(floor(v(code)/2+1e-3)-2*floor(v(code)/4+1e-3))
bt0 t0_drive 0 v={vdd}*(floor(v(code)+1e-3)-2*floor(v(code)/2+1e-3))
xbt0 t0_drive 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_2
xbt1 t1_drive 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_2
xbt2 t2_drive 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_2
xbt3 t3_drive 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_2
xbt4 t4_drive 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_2

* HOLD
* vc_hold is asserted through the ladder and falls at 400 ns in the release
* run, as the loop closes, through a kit buffer as the logic drives it.
vrelease release_drive 0 pwl(0 {vdd} 400n {vdd} 400.1n 0)
xbrelease release_drive 0 0 vdd vdd vc_hold sky130_fd_sc_hd__buf_2

* TAIL ARRAY
* The tail node is held at 0.3 V, near its mean in oscillation. At the core's
* DC balance point it falls below Vdsat at high codes at ss and -40 C, which
* would shrink the top steps of a correct array.
vhold hold 0 0.3
vsense hold tail 0             $ tail current
xtail tail t0 t1 t2 t3 t4 ib_tail vc_hold vdd 0 tail

.control
set wr_singlescale
set wr_vecnames
dc vcode 0 31 1
let tail_current = i(vsense)
wrdata tail.txt tail_current
destroy all

* RELEASE AT CODE 31
* Code 31 has the most transconductance on the gate line, so the switch's
* charge moves its current most.
alter vcode dc = 31
tran 0.1n 900n 0 0.1n
let tail_current = i(vsense)
wrdata release.txt tail_current v(vc_hold)
.endc
.end
