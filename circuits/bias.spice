.subckt bias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd vss

* REFERENCE
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ Vov near 0.2 V at 20 uA; L=1 for matching
xmn1 pd iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ copy of the reference into the PMOS diode
xmp0 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58        $ Vov near 0.3 V, leaves 1.1 V for the feeds

* FEEDS
xmp1 ib_tail pd vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58      $ 80 uA, so the tail's gate line recovers within a calibration step
xmp2 ib_div1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 ib_div2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp4 ib_c2c pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5 ib_peak pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp6 ib_buf pd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* WIRE LOADS
cw_pd pd vss 10f       $ 100 um gate line to six feeds
cw_iref iref vss 5f
.ends
