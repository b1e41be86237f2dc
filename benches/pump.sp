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
* Each control line is a source behind 1 kohm, about the output resistance of the logic's
* drivers. It gives the same static level as a kit buffer and simulates far faster.
v_cp_en cp_en_drive 0 {vdd}
r_cp_en cp_en_drive cp_en 1k
v_vc_hold vc_hold_drive 0 0
r_vc_hold vc_hold_drive vc_hold 1k

* PFD, PUMP AND FILTER
xpfd ref fb up dn phase_bad phase_early vdd 0 pfd
xpump up dn cp_en vc_hold cp_pump vdd_pump 0 pump
v_sense cp_pump cp 0
xfilter cp vctrl 0 filter

* LOADS
* The synchroniser flops of the logic, as the input capacitance of a kit inverter.
c_bad_load phase_bad 0 2.3f
c_early_load phase_early 0 2.3f

* VARACTORS ON VCTRL
* The gain bench measures the varactors' load on vctrl at the lock point of the extracted
* bank as 0.437 pF at tt, 0.386 pF at slow_hot and 0.413 pF at fast_cold (clean-clone CI run
* on 571d6ca). The smallest stands in for them at every corner, because the filter counts the
* varactors as its shunt capacitance and the least load gives the largest ripple and spur.
c_varactor vctrl 0 0.386p

* MISMATCH SAMPLE
* The kit's mismatch switch, read by the control block.
v_sample sample 0 {MC_MM_SWITCH}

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
let mismatch = 0
let middle = 0
let count = 0
let slope = 0
let tolerance = 0.25e-12
let tau_first = 0
let charge_first = 0
let converged = 0
let tau_zero = 0
let tau_last = 0
let charge_last = 0
let current_ma = 0
let last_run = 0
let supply = 0
let shares = vector(4)
let shares[0] = 0.82
let shares[1] = 0.83
let shares[2] = 0.84
let shares[3] = 0.86
let sink_now = 0
let source_now = 0

* CURRENTS AT FIXED CP
* ref alone parks up high (sink), fb alone parks dn high (source). The dummy node runs to a
* rail while one side is parked and upsets the bias for about 20 ns, so the mean is taken late.
* A nominal run reads them at the compliance limits too and writes them for the post script;
* a mismatch sample needs 0.9 V alone.
* A mismatch sample uses the currents only for the search's first step, so it reads them from
* 14 to 20 ns in half the run. At tt that reading was within 1 % of the late one.
alterparam rforce = 1
alterparam vstart = 0.9
alterparam ref_on = 1
alterparam fb_on = 0
reset
op
let mismatch = v(sample)
if mismatch > 0.5
  tran 10p 20n 0 200p
  meas tran current avg i(v_sense) from=14n to=20n >> search.log
else
  tran 10p 40n 0 200p
  meas tran current avg i(v_sense) from=34n to=40n >> search.log
end
let sink[1] = -current
alterparam ref_on = 0
alterparam fb_on = 1
reset
if mismatch > 0.5
  tran 10p 20n 0 200p
  meas tran current avg i(v_sense) from=14n to=20n >> search.log
else
  tran 10p 40n 0 200p
  meas tran current avg i(v_sense) from=34n to=40n >> search.log
end
let source[1] = current
if mismatch < 0.5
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
    let index = index + 2
  end
  echo "cp sink source" > currents.txt
  let index = 0
  while index < 3
    let level = levels[index]
    let sink_now = sink[index]
    let source_now = source[index]
    echo "$&level $&sink_now $&source_now" >> currents.txt
    let index = index + 1
  end
end

* TOP RAIL
* The clamp holds cp near 0.83 of VDD, so the source is read with cp forced at shares of VDD
* on either side of it. The post script interpolates where the net current crosses zero.
if mismatch < 0.5
  let supply = v(vdd)[0]
  echo "cp source" > top_rail.txt
  let index = 0
  while index < 4
    let level = shares[index]*supply
    alterparam vstart = $&level
    alterparam ref_on = 0
    alterparam fb_on = 1
    reset
    tran 10p 40n 0 200p
    meas tran current avg i(v_sense) from=34n to=40n >> search.log
    echo "$&level $&current" >> top_rail.txt
    let index = index + 1
  end
end

* SEARCH ON TAU
* Net charge into cp over the second and third reference cycles. Positive charge means fb
* leads, so tau moves up. The charge falls by the sum of the two currents for each second of
* tau, so each step moves tau by the charge over that slope, and once two runs lie 2 ps apart
* the slope is taken between the first and the latest. The search stops when the charge left
* stands for less than 0.25 ps, half the numerical noise of the charge at reltol 1e-4, and the
* zero lies at that run's tau less its charge over the slope. Where that noise is larger, two
* runs under 1 ps apart can straddle the zero and the steps cycle between them, so the search
* also stops on such a pair and takes the zero between them. A search that has not stopped
* after six runs prints no static error and fails the run.
* In a nominal run every run after the first goes on to 45 ns, so that the run that stops the
* search also gives the ripple, at a tau less than 0.25 ps from the zero. The spur is a nominal
* row, so a mismatch sample stops each run at 21 ns and writes no ripple.
alterparam rforce = 1e12
alterparam vstart = 0.9
alterparam ref_on = 1
alterparam fb_on = 1
let slope = -(sink[1] + source[1])
while count < 6
  alterparam tau = $&middle
  reset
  if count = 0 | mismatch > 0.5
    tran 2p 21n 0 20p
  else
    tran 2p 45n 0 20p
  end
  meas tran charge integ i(v_sense) from=5n to=21n >> search.log
  echo "step $&count tau $&middle charge $&charge" >> search.log
  if count = 0
    let tau_first = middle
    let charge_first = charge
  else
    if abs(middle - tau_first) > 2e-12
      let slope = (charge - charge_first)/(middle - tau_first)
    end
  end
  if abs(charge) < abs(slope)*tolerance
    let converged = 1
    let tau_zero = middle - charge/slope
    let last_run = count
    let count = 6
  else
    if count > 0 & charge*charge_last < 0 & abs(middle - tau_last) < 1e-12
      let converged = 1
      let tau_zero = tau_last - charge_last*(middle - tau_last)/(charge - charge_last)
      let last_run = 0
      let count = 6
    else
      let tau_last = middle
      let charge_last = charge
      let middle = middle - charge/slope
      let count = count + 1
    end
  end
end
if converged = 0
  echo "the search for zero net charge did not stop within six runs"
  quit 1
end

* RIPPLE AT ZERO NET CHARGE
* Three whole reference cycles from 21 ns on. When the first run stopped the search, a run
* at the zero gives them.
* A search run is saved from 0 ns, so linearize takes its window and step from these vectors.
if mismatch < 0.5
  if last_run = 0
    alterparam tau = $&tau_zero
    reset
    tran 5p 45n 21n 20p
  end
  meas tran supply avg i(vdd_pump) from=21n to=45n >> search.log
  let current_ma = -supply*1e3
  let lin-tstart = 21n
  let lin-tstop = 45n
  let lin-tstep = 5p
  linearize v(vctrl)
  wrdata ripple.txt v(vctrl)
end

* FIGURES
let error_ps = abs(tau_zero)*1e12
let offset_ps = tau_zero*1e12
let up_ua = sink[1]*1e6
let dn_ua = source[1]*1e6
echo "static_error_ps = $&error_ps"
echo "static_offset_ps = $&offset_ps"
echo "icp_up_ua = $&up_ua"
echo "icp_dn_ua = $&dn_ua"
echo "mismatch_sample = $&mismatch"
if mismatch < 0.5
  let up_low_ua = sink[0]*1e6
  let dn_low_ua = source[0]*1e6
  let up_high_ua = sink[2]*1e6
  let dn_high_ua = source[2]*1e6
  echo "icp_up_low_ua = $&up_low_ua"
  echo "icp_dn_low_ua = $&dn_low_ua"
  echo "icp_up_high_ua = $&up_high_ua"
  echo "icp_dn_high_ua = $&dn_high_ua"
  echo "current_ma = $&current_ma"
end
.endc
.end
