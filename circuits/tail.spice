.subckt tail tail t0 t1 t2 t3 t4 ib vdd vss

* REFERENCE
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ one eighth of a unit at the 20 uA feed

* MIRROR GROUPS
* The unit is 160 uA. L=0.25 keeps the gate line near 0.8 pF, so the diode
* recharges it within about 10 ns when the tail node jumps as the oscillator
* starts. A longer L holds the swing high for tens of ns after each start.
xm0 tail g0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=1    $ Vdsat near 0.15 V
xm1 tail g1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2
xm2 tail g2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
xm3 tail g3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=8
xm4 tail g4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=16

* GATE SWITCHES
xs0 ib t0 g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ carries no current, only sets the group's gate
xs1 ib t1 g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2 ib t2 g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3 ib t3 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4 ib t4 g4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk0 g0 tn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1 g1 tn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk2 g2 tn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk3 g3 tn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk4 g4 tn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CODE INVERTERS
xip0 tn0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 tn1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 tn2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 tn3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip4 tn4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 tn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin1 tn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin2 tn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin3 tn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin4 tn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
cw_g0 g0 vss 2f
cw_g1 g1 vss 2f
cw_g2 g2 vss 3f
cw_g3 g3 vss 4f
cw_g4 g4 vss 6f
cw_tn0 tn0 vss 1f
cw_tn1 tn1 vss 1f
cw_tn2 tn2 vss 1f
cw_tn3 tn3 vss 1f
cw_tn4 tn4 vss 1f
.ends
