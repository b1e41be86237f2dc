.subckt tail tail t0 t1 t2 t3 t4 ib vdd vss

* REFERENCE
xmd ib ib sd vss sky130_fd_pr__nfet_01v8 w=24 l=0.25 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ half a unit at the 80 uA feed
xsd sd vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ always on, the drop of a unit's switch at half its current

* MIRROR GROUPS
* Every group's gate stays on ib, and a code switches the group at its
* source. Switching the gates moved 3.2 pF of gate charge at each code change
* and stopped the oscillator at ss and -40 C when group 4 replaced groups 0 to 3.
xm0 tail ib s0 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=1    $ 135 uA at tt with the tail at 0.3 V, Vdsat near 80 mV
xm1 tail ib s1 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=2
xm2 tail ib s2 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=4
xm3 tail ib s3 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=8
xm4 tail ib s4 vss sky130_fd_pr__nfet_01v8 w=48 l=0.25 ad=13.92 as=13.92 pd=96.58 ps=96.58 m=16

* SOURCE SWITCHES
xs0 s0 t0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1     $ about 100 ohm at ss and -40 C, 16 mV at a unit's current
xs1 s1 t1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
xs2 s2 t2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=4
xs3 s3 t3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=8
xs4 s4 t4 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=16

* WIRE LOADS
cw_ib ib vss 10f       $ 100 um gate line along the array
cw_sd sd vss 0.5f
cw_s0 s0 vss 1f
cw_s1 s1 vss 1f
cw_s2 s2 vss 2f
cw_s3 s3 vss 4f
cw_s4 s4 vss 8f
.ends
