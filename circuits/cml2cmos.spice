.subckt cml2cmos inp inn out ib vdd vss

* BIAS
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ one tail unit, Vdsat under 0.2 V
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 units, 0.2 mA

* AMPLIFIER
xminp mirror inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ switches fully on the 0.5 V swing of cml_div2_2g
xminn amp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror pole well above 1 GHz
xmload amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INVERTERS
xmn1 drive amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 drive amp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ threshold raised to offset the slow mirror rise, duty 49.7 to 52.3 %
xmn2 out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ drives the TSPC clock and 30 um of wire
xmp2 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_inp inp vss 3f           $ 30 um from the divider
cw_inn inn vss 3f
cw_tail tail vss 1f
cw_mirror mirror vss 1f
cw_amp amp vss 1f
cw_drive drive vss 1f
cw_out out vss 3f           $ 30 um to the next divider
cw_ib ib vss 1f
.ends
