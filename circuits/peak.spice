.subckt peak p n pd_clk pd_out ib vdd vss

* BIAS
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two units take the 20 uA feed, L=1 for matching
xmsink peak ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 10 uA, hold node droops 50 mV/ns when the swing falls
xmsinkr ref ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ same current as the tank follower

* REFERENCE DIVIDER
* Every resistor is the same unit, so the taps keep their ratio over process
* and temperature, and the fractional steps are units in parallel. The string
* is kept near 16 kohm so that tapb stays put when the coupling capacitors
* dump charge into it as the tank common mode moves.
xrt0 vdd top1 vss sky130_fd_pr__res_high_po_1p41 l=6     $ unit, 1.7 kohm
xrt1 top1 top2 vss sky130_fd_pr__res_high_po_1p41 l=6
xrt2 top2 upper vss sky130_fd_pr__res_high_po_1p41 l=6   $ two thirds of a unit
xrt3 top2 top3 vss sky130_fd_pr__res_high_po_1p41 l=6
xrt4 top3 upper vss sky130_fd_pr__res_high_po_1p41 l=6
xrm0 upper mid1 vss sky130_fd_pr__res_high_po_1p41 l=6
xrm1 mid1 mid2 vss sky130_fd_pr__res_high_po_1p41 l=6
xrm2 mid2 tapb vss sky130_fd_pr__res_high_po_1p41 l=6    $ one third of a unit
xrm3 mid2 tapb vss sky130_fd_pr__res_high_po_1p41 l=6
xrm4 mid2 tapb vss sky130_fd_pr__res_high_po_1p41 l=6
xrb0 tapb bot1 vss sky130_fd_pr__res_high_po_1p41 l=6
xrb1 bot1 bot2 vss sky130_fd_pr__res_high_po_1p41 l=6
xrb2 bot2 bot3 vss sky130_fd_pr__res_high_po_1p41 l=6
xrb3 bot3 bot4 vss sky130_fd_pr__res_high_po_1p41 l=6
xrb4 bot4 vss vss sky130_fd_pr__res_high_po_1p41 l=6     $ one third of a unit
xrb5 bot4 vss vss sky130_fd_pr__res_high_po_1p41 l=6
xrb6 bot4 vss vss sky130_fd_pr__res_high_po_1p41 l=6
xcr tapr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb tapb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* TARGET
* The swing at the knee falls with temperature and moves little with the
* supply, so the reference follower's gate sits a low-threshold diode drop
* above bot1 instead of on a fixed share of VDD. The diode runs at about
* 5 uA in weak inversion, where its drop falls by about 0.7 mV/K.
xrfeed vdd tapr vss sky130_fd_pr__res_high_po_0p35 l=120       $ 126 kohm feed
xmtrack tapr tapr bot1 vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58   $ W sets the target, 0.33 V above tapb at tt, 100 for the extracted bank

* INPUT COUPLING
* The follower gates sit at tapb whatever the tank common mode, which moves
* by 0.2 V over codes and corners and would otherwise add to the threshold.
xccp p gatep sky130_fd_pr__cap_mim_m3_1 w=7 l=7                $ 100 fF, passes 0.9 of the tank swing
xccn n gaten sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrgp gatep tapb vss sky130_fd_pr__res_high_po_0p35 l=20       $ 22 kohm, 2.5 ns, loads the tank with 0.7 % of its loss
xrgn gaten tapb vss sky130_fd_pr__res_high_po_0p35 l=20

* FOLLOWERS
xmfp vdd gatep peak vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 3 mV sigma against the reference follower
xmfn vdd gaten peak vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmfr vdd tapr ref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xchp peak vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10            $ 200 fF
xchr ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10             $ equal kickback on both inputs

* COMPARATOR
* PMOS inputs, because the follower outputs sit near 0.6 V. The outputs reset
* low while pd_clk is low, which the NOR latch below holds through.
xci pd_clk vss vss vdd vdd clockb sky130_fd_sc_hd__inv_1
xmtail cs clockb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmin1 x1 peak cs vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ L=1 for 3 mV offset sigma
xmin2 x2 ref cs vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 outm outp x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 outp outm x2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1 outm outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 outp outm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1 outm clockb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr2 outp clockb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr3 x1 clockb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmr4 x2 clockb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LATCH
xlset outm hold vss vss vdd vdd pd_out sky130_fd_sc_hd__nor2_1
xlreset outp pd_out vss vss vdd vdd hold sky130_fd_sc_hd__nor2_1

* WIRE LOADS
cw_gatep gatep vss 1f       $ 10 um, coupling capacitor to follower
cw_gaten gaten vss 1f
cw_peak peak vss 3f         $ 30 um, followers to comparator
cw_ref ref vss 3f
cw_tapr tapr vss 2f
cw_upper upper vss 0.5f
cw_tapb tapb vss 4f         $ 40 um to both gate resistors
cw_top1 top1 vss 0.5f
cw_top2 top2 vss 0.5f
cw_top3 top3 vss 0.5f
cw_mid1 mid1 vss 0.5f
cw_mid2 mid2 vss 0.5f
cw_bot1 bot1 vss 0.5f
cw_bot2 bot2 vss 0.5f
cw_bot3 bot3 vss 0.5f
cw_bot4 bot4 vss 0.5f
cw_clockb clockb vss 2f
cw_cs cs vss 0.5f
cw_x1 x1 vss 0.5f
cw_x2 x2 vss 0.5f
cw_outm outm vss 1f
cw_outp outp vss 1f
cw_hold hold vss 0.5f
.ends
