startup testbench
.include circuits/coil.spice
.include circuits/filter.spice

* The running codes among 6 to 12 and 26 to 31 of the sweep set the two lines
* of the knee fit, and the codes between them carry the decisions near the knee.
* Those decisions come 64 ns after their code step, as in the calibration,
* while the codes of the knee fit step every 32 ns.
.param band_code=8 fallback_code=25 calibrated_code=16
.param cycle=16n step={8*cycle} preset=32n
.param first=60n dwell=32n decide={4*cycle+2n} last=48n
.param knee_end={first+2*dwell}
.param decisions_end={knee_end+6*decide}
.param sweep_end={decisions_end+2*dwell+last}
.param rest_start={sweep_end+16n}
.param rest_stop={rest_start+40n}
.param fallback_start={rest_stop+16n}
.param edge=10p line_edge=100p mode=0

* The stress runs hold vctrl at one of its rails from the operating point on,
* start band 8 at the calibrated code, and then step to the fallback code, to
* band 0 and back to the calibrated code. The start takes 40 ns and every
* later step 24 ns, and the post script reads the last 8 ns of each. Band 0
* runs 64 ns, because the switch nodes of the eight units that turn off take
* up to 50 ns to reach the off bias, and the rectified swing holds them low
* meanwhile.
.param v_top=1.65              $ typed maximum of the pump bench's top-rail row, the pump's clamp keeps cp below it
.param v_bottom=0.45
.param stress=0 top_rail=1 stress_band=0
.param stress_fallback=40n stress_dwell=24n band_dwell=64n
.param band_step={stress_fallback+stress_dwell}
.param stress_return={band_step+band_dwell}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vcore vdd vdd_core 0           $ core current
iref vdd iref 20u
xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd 0 bias
xc2c ib_c2c ib_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode of cml2cmos, which is not in this bench

* BAND
* Each code line is a source behind 1 kohm, about the output resistance of the logic's
* drivers, which simulates far faster than a kit buffer. The code lines step with
* 100 ps edges, and the band steps only in the stress runs.
vb0 b0_drive 0 pwl(0 {vdd*(band_code-2*floor(band_code/2))} {band_step} {vdd*(band_code-2*floor(band_code/2))}
+ {band_step+line_edge} {vdd*(stress*(stress_band-2*floor(stress_band/2))+(1-stress)*(band_code-2*floor(band_code/2)))})
vb1 b1_drive 0 pwl(0 {vdd*(floor(band_code/2)-2*floor(band_code/4))} {band_step} {vdd*(floor(band_code/2)-2*floor(band_code/4))}
+ {band_step+line_edge} {vdd*(stress*(floor(stress_band/2)-2*floor(stress_band/4))+(1-stress)*(floor(band_code/2)-2*floor(band_code/4)))})
vb2 b2_drive 0 pwl(0 {vdd*(floor(band_code/4)-2*floor(band_code/8))} {band_step} {vdd*(floor(band_code/4)-2*floor(band_code/8))}
+ {band_step+line_edge} {vdd*(stress*(floor(stress_band/4)-2*floor(stress_band/8))+(1-stress)*(floor(band_code/4)-2*floor(band_code/8)))})
vb3 b3_drive 0 pwl(0 {vdd*(floor(band_code/8))} {band_step} {vdd*(floor(band_code/8))}
+ {band_step+line_edge} {vdd*(stress*(floor(stress_band/8))+(1-stress)*(floor(band_code/8)))})
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k

* SWEEP CODES
* Each tail code line has its own staircase in the second run, through codes
* 6, 9, 12, 14 to 19, 22, 26 and 31, then 0, the calibrated code, 0 and the
* fallback code. Each segment starts with a kick. Code 22 splits the step to
* code 26, which would otherwise still be settling at its decision. Code 31
* runs 48 ns, because the gate line settles slowest after the step to it.
vsweep0 sweep0 0 pwl(0 0
+ {first} 0 {first+line_edge} 1
+ {first+dwell} 1 {first+dwell+line_edge} 0
+ {knee_end+decide} 0 {knee_end+decide+line_edge} 1
+ {knee_end+2*decide} 1 {knee_end+2*decide+line_edge} 0
+ {knee_end+3*decide} 0 {knee_end+3*decide+line_edge} 1
+ {knee_end+4*decide} 1 {knee_end+4*decide+line_edge} 0
+ {knee_end+5*decide} 0 {knee_end+5*decide+line_edge} 1
+ {decisions_end} 1 {decisions_end+line_edge} 0
+ {decisions_end+2*dwell} 0 {decisions_end+2*dwell+line_edge} 1
+ {sweep_end} 1 {sweep_end+line_edge} 0
+ {rest_start} 0 {rest_start+line_edge} {floor(calibrated_code/1)-2*floor(calibrated_code/2)}
+ {rest_stop} {floor(calibrated_code/1)-2*floor(calibrated_code/2)} {rest_stop+line_edge} 0
+ {fallback_start} 0 {fallback_start+line_edge} {floor(fallback_code/1)-2*floor(fallback_code/2)})
vsweep1 sweep1 0 pwl(0 1
+ {first} 1 {first+line_edge} 0
+ {knee_end} 0 {knee_end+line_edge} 1
+ {knee_end+2*decide} 1 {knee_end+2*decide+line_edge} 0
+ {knee_end+4*decide} 0 {knee_end+4*decide+line_edge} 1
+ {sweep_end} 1 {sweep_end+line_edge} 0
+ {rest_start} 0 {rest_start+line_edge} {floor(calibrated_code/2)-2*floor(calibrated_code/4)}
+ {rest_stop} {floor(calibrated_code/2)-2*floor(calibrated_code/4)} {rest_stop+line_edge} 0
+ {fallback_start} 0 {fallback_start+line_edge} {floor(fallback_code/2)-2*floor(fallback_code/4)})
vsweep2 sweep2 0 pwl(0 1
+ {first} 1 {first+line_edge} 0
+ {first+dwell} 0 {first+dwell+line_edge} 1
+ {knee_end+2*decide} 1 {knee_end+2*decide+line_edge} 0
+ {decisions_end} 0 {decisions_end+line_edge} 1
+ {decisions_end+dwell} 1 {decisions_end+dwell+line_edge} 0
+ {decisions_end+2*dwell} 0 {decisions_end+2*dwell+line_edge} 1
+ {sweep_end} 1 {sweep_end+line_edge} 0
+ {rest_start} 0 {rest_start+line_edge} {floor(calibrated_code/4)-2*floor(calibrated_code/8)}
+ {rest_stop} {floor(calibrated_code/4)-2*floor(calibrated_code/8)} {rest_stop+line_edge} 0
+ {fallback_start} 0 {fallback_start+line_edge} {floor(fallback_code/4)-2*floor(fallback_code/8)})
vsweep3 sweep3 0 pwl(0 0
+ {first} 0 {first+line_edge} 1
+ {knee_end+2*decide} 1 {knee_end+2*decide+line_edge} 0
+ {decisions_end+dwell} 0 {decisions_end+dwell+line_edge} 1
+ {sweep_end} 1 {sweep_end+line_edge} 0
+ {rest_start} 0 {rest_start+line_edge} {floor(calibrated_code/8)-2*floor(calibrated_code/16)}
+ {rest_stop} {floor(calibrated_code/8)-2*floor(calibrated_code/16)} {rest_stop+line_edge} 0
+ {fallback_start} 0 {fallback_start+line_edge} {floor(fallback_code/8)-2*floor(fallback_code/16)})
vsweep4 sweep4 0 pwl(0 0
+ {knee_end+2*decide} 0 {knee_end+2*decide+line_edge} 1
+ {sweep_end} 1 {sweep_end+line_edge} 0
+ {rest_start} 0 {rest_start+line_edge} {floor(calibrated_code/16)-2*floor(calibrated_code/32)}
+ {rest_stop} {floor(calibrated_code/16)-2*floor(calibrated_code/32)} {rest_stop+line_edge} 0
+ {fallback_start} 0 {fallback_start+line_edge} {floor(fallback_code/16)-2*floor(fallback_code/32)})

* CALIBRATION LOGIC
* The logic holds FALLBACK_TAIL for 32 cycles after reset. The bench cuts this
* preset to 32 ns, by which the swing at that code is within 1 % of its level
* 60 ns in.
* The successive approximation then follows the logic's order and timing.
* Bit b is tried in step 4-b. It is high during its own step, and afterwards
* it keeps the trial when pd_out, read in step cycle 7 by a 1 ns
* sample-and-hold, said that the swing fell short.
.param t4s={preset} t3s={preset+step} t2s={preset+2*step} t1s={preset+3*step} t0s={preset+4*step}
.param fb4={floor(fallback_code/16)} fb3={floor(fallback_code/8)-2*floor(fallback_code/16)}
.param fb2={floor(fallback_code/4)-2*floor(fallback_code/8)} fb1={floor(fallback_code/2)-2*floor(fallback_code/4)}
.param fb0={fallback_code-2*floor(fallback_code/2)}
vpre4 pre4 0 pwl(0 {fb4} {preset} {fb4} {preset+line_edge} 0)
vpre3 pre3 0 pwl(0 {fb3} {preset} {fb3} {preset+line_edge} 0)
vpre2 pre2 0 pwl(0 {fb2} {preset} {fb2} {preset+line_edge} 0)
vpre1 pre1 0 pwl(0 {fb1} {preset} {fb1} {preset+line_edge} 0)
vpre0 pre0 0 pwl(0 {fb0} {preset} {fb0} {preset+line_edge} 0)
vtry4 try4 0 pwl(0 0 {t4s} 0 {t4s+line_edge} 1 {t4s+step} 1 {t4s+step+line_edge} 0)
vtry3 try3 0 pwl(0 0 {t3s} 0 {t3s+line_edge} 1 {t3s+step} 1 {t3s+step+line_edge} 0)
vtry2 try2 0 pwl(0 0 {t2s} 0 {t2s+line_edge} 1 {t2s+step} 1 {t2s+step+line_edge} 0)
vtry1 try1 0 pwl(0 0 {t1s} 0 {t1s+line_edge} 1 {t1s+step} 1 {t1s+step+line_edge} 0)
vtry0 try0 0 pwl(0 0 {t0s} 0 {t0s+line_edge} 1 {t0s+step} 1 {t0s+step+line_edge} 0)
vkeep4 keep4 0 pwl(0 0 {t4s+step-line_edge} 0 {t4s+step} 1)
vkeep3 keep3 0 pwl(0 0 {t3s+step-line_edge} 0 {t3s+step} 1)
vkeep2 keep2 0 pwl(0 0 {t2s+step-line_edge} 0 {t2s+step} 1)
vkeep1 keep1 0 pwl(0 0 {t1s+step-line_edge} 0 {t1s+step} 1)
vkeep0 keep0 0 pwl(0 0 {t0s+step-line_edge} 0 {t0s+step} 1)
vread4 read4 0 pwl(0 0 {t4s+7.5*cycle} 0 {t4s+7.5*cycle+edge} 1 {t4s+7.5*cycle+1n} 1 {t4s+7.5*cycle+1n+edge} 0)
vread3 read3 0 pwl(0 0 {t3s+7.5*cycle} 0 {t3s+7.5*cycle+edge} 1 {t3s+7.5*cycle+1n} 1 {t3s+7.5*cycle+1n+edge} 0)
vread2 read2 0 pwl(0 0 {t2s+7.5*cycle} 0 {t2s+7.5*cycle+edge} 1 {t2s+7.5*cycle+1n} 1 {t2s+7.5*cycle+1n+edge} 0)
vread1 read1 0 pwl(0 0 {t1s+7.5*cycle} 0 {t1s+7.5*cycle+edge} 1 {t1s+7.5*cycle+1n} 1 {t1s+7.5*cycle+1n+edge} 0)
vread0 read0 0 pwl(0 0 {t0s+7.5*cycle} 0 {t0s+7.5*cycle+edge} 1 {t0s+7.5*cycle+1n} 1 {t0s+7.5*cycle+1n+edge} 0)
bread4 0 q4 i=10m*v(read4)*(1-v(pd_out)/{vdd}-v(q4))
bread3 0 q3 i=10m*v(read3)*(1-v(pd_out)/{vdd}-v(q3))
bread2 0 q2 i=10m*v(read2)*(1-v(pd_out)/{vdd}-v(q2))
bread1 0 q1 i=10m*v(read1)*(1-v(pd_out)/{vdd}-v(q1))
bread0 0 q0 i=10m*v(read0)*(1-v(pd_out)/{vdd}-v(q0))
cq4 q4 0 1p
cq3 q3 0 1p
cq2 q2 0 1p
cq1 q1 0 1p
cq0 q0 0 1p
rq4 q4 0 1g
rq3 q3 0 1g
rq2 q2 0 1g
rq1 q1 0 1g
rq0 q0 0 1g

* STRESS CODES
.param cb4={floor(calibrated_code/16)} cb3={floor(calibrated_code/8)-2*floor(calibrated_code/16)}
.param cb2={floor(calibrated_code/4)-2*floor(calibrated_code/8)} cb1={floor(calibrated_code/2)-2*floor(calibrated_code/4)}
.param cb0={calibrated_code-2*floor(calibrated_code/2)}
vstress4 stress4 0 pwl(0 {cb4} {stress_fallback} {cb4} {stress_fallback+line_edge} {fb4} {stress_return} {fb4} {stress_return+line_edge} {cb4})
vstress3 stress3 0 pwl(0 {cb3} {stress_fallback} {cb3} {stress_fallback+line_edge} {fb3} {stress_return} {fb3} {stress_return+line_edge} {cb3})
vstress2 stress2 0 pwl(0 {cb2} {stress_fallback} {cb2} {stress_fallback+line_edge} {fb2} {stress_return} {fb2} {stress_return+line_edge} {cb2})
vstress1 stress1 0 pwl(0 {cb1} {stress_fallback} {cb1} {stress_fallback+line_edge} {fb1} {stress_return} {fb1} {stress_return+line_edge} {cb1})
vstress0 stress0 0 pwl(0 {cb0} {stress_fallback} {cb0} {stress_fallback+line_edge} {fb0} {stress_return} {fb0} {stress_return+line_edge} {cb0})

* TAIL CODE LINES
* mode 1 runs the calibration, mode 0 the sweep and the starts, and stress 1
* the stress runs.
bt4 t4_drive 0 v={vdd}*({mode}*(v(pre4)+v(try4)+v(keep4)*v(q4))+(1-{mode}-{stress})*v(sweep4)+{stress}*v(stress4))
bt3 t3_drive 0 v={vdd}*({mode}*(v(pre3)+v(try3)+v(keep3)*v(q3))+(1-{mode}-{stress})*v(sweep3)+{stress}*v(stress3))
bt2 t2_drive 0 v={vdd}*({mode}*(v(pre2)+v(try2)+v(keep2)*v(q2))+(1-{mode}-{stress})*v(sweep2)+{stress}*v(stress2))
bt1 t1_drive 0 v={vdd}*({mode}*(v(pre1)+v(try1)+v(keep1)*v(q1))+(1-{mode}-{stress})*v(sweep1)+{stress}*v(stress1))
bt0 t0_drive 0 v={vdd}*({mode}*(v(pre0)+v(try0)+v(keep0)*v(q0))+(1-{mode}-{stress})*v(sweep0)+{stress}*v(stress0))
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k

* CONTROL VOLTAGE
* vctrl is held at VDD/2 as vc_hold does, and at a rail in the stress runs.
* The level never steps within a run, because the varactor gates settle
* through their bias resistors for tens of ns and would read low after a step.
vhold hold 0 {stress*(top_rail*v_top+(1-top_rail)*v_bottom)+(1-stress)*vdd/2}
xfilter hold vctrl 0 filter

* OSCILLATOR
* vc_hold stays asserted, as it is through the cold start's calibrations, so
* the tail's gate-line filter is off the line.
xcoil p n 0 coil
xcore p n tail vdd_core 0 core
xtail tail t0 t1 t2 t3 t4 ib_tail vdd vdd 0 tail
xbank p n vctrl b0 b1 b2 b3 vdd 0 bank

* SETTLED UNIT
* Two copies of one unit, their drains on the tail node and their switches on,
* compare the gate line with its operating point, which it returns to at every
* code. The operating point is held on 1 F through 1 Gohm. Every unit of the
* array has the same gate, drain and switch drop, so a code's error in unit
* steps is the code times the relative difference of the two currents.
egate gate_copy 0 xtail.gate 0 1
esettle settle_in 0 ib_tail 0 1
rsettle settle_in settled 1g
csettle settled 0 1
eunit unit_drive 0 tail 0 1
vunit unit_drive unit 0        $ unit on the gate line
vsettled unit_drive unit_settled 0
xunit_m unit gate_copy unit_s 0 sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
xunit_s unit_s vdd 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsettled_m unit_settled settled settled_s 0 sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58
xsettled_s settled_s vdd 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* KICKS
* A noiseless transient does not restart a symmetric oscillator, so 5 fC
* (about 5 mV on the tank) goes in at the start of every run and of every
* code of the sweep and the starts. It is too small to move a running
* oscillator.
ikick n p pulse(0 0.1m 0.5n 10p 10p 40p 1 1)
ikick_step n p pulse(0 {0.1m*mode} {preset+0.5n} 10p 10p 40p {step} 5)
ikick_knee n p pulse(0 {0.1m*(1-mode-stress)} {first+0.5n} 10p 10p 40p {dwell} 2)
ikick_decide n p pulse(0 {0.1m*(1-mode-stress)} {knee_end+0.5n} 10p 10p 40p {decide} 6)
ikick_top n p pulse(0 {0.1m*(1-mode-stress)} {decisions_end+0.5n} 10p 10p 40p {dwell} 3)
ikick_rest n p pulse(0 {0.1m*(1-mode-stress)} {rest_start+0.5n} 10p 10p 40p {fallback_start-rest_start} 2)

* TANK LOADS
xdiv1 p n d1p d1n ib_div1 vdd 0 cml_div2_4g
xdiv2 d1p d1n d2p d2n ib_div2 vdd 0 cml_div2_2g
cd2p d2p 0 5f                  $ cml2cmos input pair and wire, not in this bench
cd2n d2n 0 5f
xbuf p n outp outn ib_buf vdd 0 outbuf
cop outp 0 100f
con outn 0 100f

* DETECTOR
* In the sweep pd_clk rises 2 ns before each code ends and stays high for one
* logic cycle. In the calibration it is high in step cycle 4.
vclk_knee clk_drive clk_decide pulse(0 {vdd*(1-mode-stress)} {first-2n} 0.1n 0.1n {cycle-0.1n} {dwell} 3)
vclk_decide clk_decide clk_top pulse(0 {vdd*(1-mode-stress)} {knee_end+decide-2n} 0.1n 0.1n {cycle-0.1n} {decide} 6)
vclk_top clk_top clk_last pulse(0 {vdd*(1-mode-stress)} {decisions_end+dwell-2n} 0.1n 0.1n {cycle-0.1n} {dwell} 2)
vclk_last clk_last clk_step pulse(0 {vdd*(1-mode-stress)} {sweep_end-2n} 0.1n 0.1n {cycle-0.1n} {dwell} 1)
vclk_step clk_step 0 pulse(0 {vdd*mode} {preset+4*cycle} 0.1n 0.1n {cycle-0.1n} {step} 5)
xclk clk_drive 0 0 vdd vdd pd_clk sky130_fd_sc_hd__buf_2
xpeak p n pd_clk pd_out ib_peak vdd 0 peak
xsync pd_out 0 0 vdd vdd sync sky130_fd_sc_hd__inv_1    $ input of the logic's synchroniser
cpd pd_out 0 5f                $ 50 um to the logic

* RUNS
* The bench reads swing and current, not frequency, so it steps at 10 ps (25
* steps a cycle at 4 GHz). The post script reads each swing from parabolas
* through the peaks, and at tt its figures then agree with 6 ps steps within
* 0.2 mV. At 12 ps the swings read up to 2 mV high at fast_cold.
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
set numdgt=7

* CALIBRATION
save v(p) v(n) v(pd_out) v(pd_clk) v(t0) v(t1) v(t2) v(t3) v(t4) v(vdd) i(vunit) i(vsettled)
alterparam mode=1
reset
tran 10p 666n 0 10p
let vd = v(p) - v(n)
let tail_code = (v(t0) gt vdd/2) + 2*(v(t1) gt vdd/2) + 4*(v(t2) gt vdd/2) + 8*(v(t3) gt vdd/2) + 16*(v(t4) gt vdd/2)
let unit_current = i(vunit)
let settled_current = i(vsettled)
wrdata calibration.txt vd v(pd_out) v(pd_clk) tail_code unit_current settled_current
* The last trial is still applied at 665 ns, and a high pd_out clears its bit.
meas tran trial find tail_code at=665n
meas tran reached find v(pd_out) at=665n
let next = trial + 1 - (reached gt 0.8)
if next > 31
  let next = 31
end
alterparam calibrated_code = $&next
destroy all

* SWEEP AND STARTS
save i(vcore) v(xpeak.peak) v(xpeak.ref) i(vunit) i(vsettled)
alterparam mode=0
reset
tran 10p 744n 0 10p
let vd = v(p) - v(n)
let tail_code = (v(t0) gt vdd/2) + 2*(v(t1) gt vdd/2) + 4*(v(t2) gt vdd/2) + 8*(v(t3) gt vdd/2) + 16*(v(t4) gt vdd/2)
let core_current = i(vcore)
let margin = v(xpeak.peak) - v(xpeak.ref)
let unit_current = i(vunit)
let settled_current = i(vsettled)
wrdata sweep.txt vd v(pd_out) v(pd_clk) tail_code core_current margin unit_current settled_current
destroy all

* STRESS AT THE RAILS OF VCTRL
delete all
save v(p) v(n) v(t0) v(t1) v(t2) v(t3) v(t4) v(b0) v(b1) v(b2) v(b3) v(vdd) v(vdd_core) v(tail) v(ib_tail)
save v(hold) v(vctrl) v(xbank.gp) v(xbank.gn) v(xbank.xu0.a) v(xbank.xu0.b) v(xbank.xu3a.a) v(xbank.xu3a.b)
alterparam stress=1
foreach top 1 0
  alterparam top_rail = $top
  set level = bottom
  if $top = 1
    set level = top
  end
  reset
  tran 10p 152n 0 10p
  * well names the node that the bank ties the varactors' n-well to
  let well = v(vctrl)
  let tail_code = (v(t0) gt vdd/2) + 2*(v(t1) gt vdd/2) + 4*(v(t2) gt vdd/2) + 8*(v(t3) gt vdd/2) + 16*(v(t4) gt vdd/2)
  let band_code = (v(b0) gt vdd/2) + 2*(v(b1) gt vdd/2) + 4*(v(b2) gt vdd/2) + 8*(v(b3) gt vdd/2)
  wrdata stress_{$level}.txt tail_code band_code v(hold) v(vctrl) v(p) v(n) v(tail) v(ib_tail) v(vdd_core) v(xbank.gp) v(xbank.gn) well v(xbank.xu0.a) v(xbank.xu0.b) v(b0) v(xbank.xu3a.a) v(xbank.xu3a.b) v(b3)
  destroy all
end
.endc
.end
