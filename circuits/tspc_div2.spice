.subckt tspc_div2 clk out vdd vss

* The state is qn, and out is its complement. To preset it for a uic start, set stage1 low and stage2
* to the complement of qn while clk is high, or stage1 to the complement of qn and stage2 high while clk is low.

* INPUT STAGE
xmp1 stage1_pu qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ two PMOS in series charge stage1 within the low half at slow_hot
xmp2 stage1 clk stage1_pu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1 stage1 qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ minimum, discharges stage1 only

* PRECHARGE STAGE
xmp3 stage2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26          $ precharge within the low half
xmn2 stage2 stage1 stage2_pd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pull-down sets the clock-to-out delay
xmn3 stage2_pd clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT STAGE
xmp4 qn stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ drives the feedback and the buffer
xmn4 qn clk qn_pd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn5 qn_pd stage2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BUFFER
xmp6 out qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1                $ two flip-flop clock pins and 30 um of wire
xmn6 out qn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* WIRE LOADS
cw_stage1_pu stage1_pu vss 0.3f
cw_stage1 stage1 vss 0.8f
cw_stage2 stage2 vss 0.8f
cw_stage2_pd stage2_pd vss 0.3f
cw_qn qn vss 1f
cw_qn_pd qn_pd vss 0.3f
.ends
