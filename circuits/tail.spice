.subckt tail tail t0 t1 t2 t3 t4 ib hold vdd vss

* REFERENCE
xmd ib ib sd vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ half a unit at the 80 uA feed
xsd sd vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ always on, the drop of a unit's switch at half its current

* GATE-LINE FILTER
* The mirror multiplies the flicker of its diode and of the bias chain by about
* 117, so the array's gates sit behind a low-pass near 7 kHz. Above it the
* resistor's own thermal noise falls as 1/(C*sqrt(R)), so the resistor is made
* large, which costs far less area than capacitance. The kit's resistor body is
* behavioural and silent in .noise, so its noise must be added by hand.
xrf ib filter vss sky130_fd_pr__res_xhigh_po_0p69 l=630    $ 1.99 Mohm at tt
xcf filter vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70        $ 10.1 pF

* CALIBRATION SWITCHES
* While hold (vc_hold) is asserted the gate line sits on ib and the filter is
* left off it, because a group that switches moves the line by several mV and
* the filter would hold that for tens of us. The filter then follows ib through
* the weak switch and is at the line's settled level when hold falls. The
* switches are sized at ss and -40 C, where their sources near 0.79 V leave them
* weakest. The filter's switch stays in series with the line in operation, so
* its width trades its channel noise against its charge, which on turning on
* takes back what the line's switch leaves on turning off.
xsg ib hold gate vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsf filter release gate vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsp ib hold filter vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ 20 to 81 kohm, so the filter follows ib with a time constant under 1 us
xip release hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin release hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIRROR GROUPS
* Every group's gate stays on the gate line, and a code switches the group at its
* source. Switching the gates moved 3.2 pF of gate charge at each code change
* and stopped the oscillator at ss and -40 C when group 4 replaced groups 0 to 3.
xm0 tail gate s0 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1    $ 135 uA at tt with the tail at 0.3 V, Vdsat near 80 mV
xm1 tail gate s1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=2
xm2 tail gate s2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4
xm3 tail gate s3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=8
xm4 tail gate s4 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=16

* SOURCE SWITCHES
xs0 s0 t0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1     $ about 100 ohm at ss and -40 C, 16 mV at a unit's current
xs1 s1 t1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
xs2 s2 t2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
xs3 s3 t3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8
xs4 s4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16

* WIRE LOADS
cw_gate gate vss 10f       $ 100 um gate line along the array
cw_ib ib vss 2f
cw_filter filter vss 2f
cw_release release vss 1f
cw_sd sd vss 0.5f
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 2f
cw_s3 s3 vss 4f
cw_s4 s4 vss 8f
.ends
