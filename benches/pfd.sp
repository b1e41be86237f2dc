pfd testbench

.param offset=0 fb_period=8n    $ offset in ps, positive when fb lags

* SUPPLIES
vdd vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}    $ the detector alone, for its current

* CLOCKS
vref ref_drive 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vfb fb_drive 0 pulse(0 {vdd} {4n + offset*1p} 100p 100p {fb_period/2 - 100p} {fb_period})
xref_buf ref_drive 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xfb_buf fb_drive 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
cref ref 0 10f    $ 100 um route
cfb fb 0 10f

* DETECTOR
xpfd ref fb up dn phase_bad phase_early vdd_pfd 0 pfd

* PUMP INPUTS
* Until the pump is designed, its switch inputs are stood in for by 15 fF of
* MIM on each line.
xup_load up 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
xdn_load dn 0 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
cup up 0 5f    $ 50 um route
cdn dn 0 5f

* LOGIC INPUTS
* First flop of each synchroniser. Its clock is held low because only the D pin loads the detector.
xbad_sync 0 phase_bad 0 0 vdd vdd bad_sync sky130_fd_sc_hd__dfxtp_1
xearly_sync 0 phase_early 0 0 vdd vdd early_sync sky130_fd_sc_hd__dfxtp_1
cbad phase_bad 0 20f    $ 200 um route to the logic
cearly phase_early 0 20f

.options method=trap
.save v(ref) v(fb) v(up) v(dn) v(phase_bad) v(phase_early) i(vpfd)

.control
set wr_singlescale
set wr_vecnames

* PULSE WIDTHS NEAR ZERO ERROR
* The detector has settled by its second ref edge, so three whole cycles from 12 ns serve.
foreach error -20 0 20
  alterparam offset = $error
  reset
  tran 1p 36n 4n 20p
  wrdata pulses_{$error}.txt v(ref) v(fb) v(up) v(dn) i(vpfd)
end

* FIXED PHASE ERRORS
* These runs and the 1 % runs are judged only away from the window edges, so a 100 ps
* largest step serves. The sweep keeps 50 ps, since at 100 ps its lead edge at slow_hot
* moved by a whole step.
foreach error -3000 -300 -100 100 300 3000
  alterparam offset = $error
  reset
  tran 5p 44n 4n 100p
  wrdata window_{$error}.txt v(ref) v(fb) v(phase_bad) v(phase_early)
end

* FB 1 % FAST AND SLOW
* Each run drifts about 80 ps a cycle from 1 ns on one side to 1 ns on the other, through both
* window edges and both signs.
alterparam fb_period = 7.920792n
alterparam offset = 1000
reset
tran 5p 212n 4n 100p
wrdata window_fast.txt v(ref) v(fb) v(phase_bad) v(phase_early)

alterparam fb_period = 8.080808n
alterparam offset = -1000
reset
tran 5p 212n 4n 100p
wrdata window_slow.txt v(ref) v(fb) v(phase_bad) v(phase_early)

* WINDOW EDGES
* A 10 ps drift a cycle from 100 ps to 300 ps on each side, fb leading, then lagging. The
* fixed and 1 % runs read the window's inside.
alterparam fb_period = 7.99n
alterparam offset = -90
reset
tran 5p 180n 4n 50p
wrdata window_lead_sweep.txt v(ref) v(fb) v(phase_bad) v(phase_early)

alterparam fb_period = 8.01n
alterparam offset = 90
reset
tran 5p 180n 4n 50p
wrdata window_lag_sweep.txt v(ref) v(fb) v(phase_bad) v(phase_early)
.endc
.end
