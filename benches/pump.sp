pump testbench

.param tau=0 ref_on=1 fb_on=1 vstart=0.9 rforce=1e12

* SUPPLIES
vdd vdd 0 {vdd}
vdd_pump vdd_pump 0 {vdd}

* CLOCKS
* fb is ref delayed by tau. Either clock can be held low to park the PFD with one output high.
v_ref ref_drive 0 pulse(0 {vdd*ref_on} 1e-9 100p 100p 3.9n 8n)
r_ref ref_drive ref_in 50
x_ref ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
v_fb fb_drive 0 pulse(0 {vdd*fb_on} {1e-9+tau} 100p 100p 3.9n 8n)
r_fb fb_drive fb_in 50
x_fb fb_in 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4

* CONTROL LINES
v_cp_en cp_en_drive 0 {vdd}
x_cp_en cp_en_drive 0 0 vdd vdd cp_en sky130_fd_sc_hd__buf_2
v_vc_hold vc_hold_drive 0 0
x_vc_hold vc_hold_drive 0 0 vdd vdd vc_hold sky130_fd_sc_hd__buf_2

* PFD, PUMP AND FILTER
xpfd ref fb up dn phase_bad phase_early vdd 0 pfd
xpump up dn cp_en vc_hold cp_pump vdd_pump 0 pump
v_sense cp_pump cp 0
xfilter cp vctrl 0 filter

* LOADS
* The synchroniser flops of the logic, as inverter inputs.
x_bad_load phase_bad 0 0 vdd vdd bad_load sky130_fd_sc_hd__inv_1
x_early_load phase_early 0 0 vdd vdd early_load sky130_fd_sc_hd__inv_1

* VARACTORS ON VCTRL
* The bank's varactors stand in as one inversion-mode pfet_01v8 a side, gate coupled to a still
* tank and biased through 20 kohm, because a swinging tank would cost thousands of oscillator
* cycles in every bisection step. They load vctrl with about 20 fF, where the bank on a swinging
* tank gives 0.5 to 1.3 pF, so the ripple and the spur here err high.
v_tank tank 0 {vdd/2}
v_var_bias var_bias 0 0.3
xvar_p vctrl gate_p vctrl vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvar_n vctrl gate_n vctrl vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcouple_p tank gate_p sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcouple_n tank gate_n sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbias_p gate_p var_bias 0 sky130_fd_pr__res_high_po_0p35 l=21
xbias_n gate_n var_bias 0 sky130_fd_pr__res_high_po_0p35 l=21

* CURRENT FORCING
* Parked at 1e12 ohm in lock. The current runs put cp on a stiff source.
r_force cp cp_force {rforce}
v_force cp_force 0 {vstart}

* WIRE LOADS
cw_up up 0 5f
cw_dn dn 0 5f
cw_cp cp 0 10f
cw_vctrl vctrl 0 10f

.ic v(xfilter.c1)={vstart} v(cp)={vstart} v(vctrl)={vstart}
.options method=trap reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* Every vector is made here, before the first analysis, so that it outlives the plots.
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.9
let levels[2] = 1.35
let sink = vector(3)
let source = vector(3)
let level = 0
let index = 0
let low = -128e-12
let high = 128e-12
let middle = 0
let count = 0
let tau_zero = 0
let current_ma = 0

* CURRENTS AT FIXED CP
* ref alone parks up high (sink), fb alone parks dn high (source). The dummy node runs to a
* rail while one side is parked and upsets the bias for about 20 ns, so the mean is taken late.
alterparam rforce = 1
while index < 3
  let level = levels[index]
  alterparam vstart = $&level
  alterparam ref_on = 1
  alterparam fb_on = 0
  reset
  tran 10p 40n 0 200p
  meas tran current avg i(v_sense) from=34n to=40n >> search.log
  let sink[index] = -current
  alterparam ref_on = 0
  alterparam fb_on = 1
  reset
  tran 10p 40n 0 200p
  meas tran current avg i(v_sense) from=34n to=40n >> search.log
  let source[index] = current
  let index = index + 1
end

* BISECTION ON TAU
* Net charge into cp over the second and third reference cycles. Positive charge means fb
* leads, so tau moves up. Nine steps over 256 ps leave 0.5 ps, about the numerical noise
* of the charge at reltol 1e-4.
alterparam rforce = 1e12
alterparam vstart = 0.9
alterparam ref_on = 1
alterparam fb_on = 1
while count < 9
  let middle = (low + high)/2
  alterparam tau = $&middle
  reset
  tran 2p 21n 0 20p
  meas tran charge integ i(v_sense) from=5n to=21n >> search.log
  echo "step $&count tau $&middle charge $&charge" >> search.log
  if charge > 0
    let low = middle
  else
    let high = middle
  end
  let count = count + 1
end
let tau_zero = (low + high)/2

* RIPPLE AT ZERO NET CHARGE
* Three whole reference cycles, saved from 21 ns on.
alterparam tau = $&tau_zero
reset
tran 5p 45n 21n 20p
meas tran supply avg i(vdd_pump) from=21n to=45n >> search.log
let current_ma = -supply*1e3
linearize v(vctrl)
wrdata ripple.txt v(vctrl)

* FIGURES
let error_ps = abs(tau_zero)*1e12
let offset_ps = tau_zero*1e12
let up_ua = sink[1]*1e6
let dn_ua = source[1]*1e6
let up_low_ua = sink[0]*1e6
let dn_low_ua = source[0]*1e6
let up_high_ua = sink[2]*1e6
let dn_high_ua = source[2]*1e6
echo "static_error_ps = $&error_ps"
echo "static_offset_ps = $&offset_ps"
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "icp_up_low_ua = $&up_low_ua"
echo "icp_dn_low_ua = $&dn_low_ua"
echo "icp_up_high_ua = $&up_high_ua"
echo "icp_dn_high_ua = $&dn_high_ua"
echo "current_ma = $&current_ma"
.endc
.end
