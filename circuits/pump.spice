.subckt pump_amp inp inn out vbn pref vdd vss

* NMOS INPUT PAIR
xtail_n tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ about 15 uA from vbn
xin_n1 d1 inp tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ weak inversion keeps Vgs low for the low end of cp
xin_n2 d2 inn tail_n vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_p1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58               $ long mirrors for gain and low offset
xload_p2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_p1 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopy_p2 e2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturn_n2 e2 e2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ mirrors the other half of the pair onto out
xsink_n2 out e2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS INPUT PAIR
* The n-well of the pair is tied to its sources, which lowers Vsg and lifts the top of the input range.
xtail_p tail_p pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ about 12 uA where the pair conducts
xin_p5 f5 inp tail_p tail_p sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ weak inversion, takes over below about 0.7 V
xin_p6 f6 inn tail_p tail_p sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_n5 f5 f5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ long mirrors for gain and low offset
xload_n6 f6 f6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_n5 out f5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n6 g6 f6 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_p6 g6 g6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_p6 out g6 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw_tail_n tail_n vss 1f
cw_tail_p tail_p vss 1f
cw_d1 d1 vss 1.5f
cw_d2 d2 vss 1.5f
cw_e2 e2 vss 1f
cw_f5 f5 vss 1.5f
cw_f6 f6 vss 1.5f
cw_g6 g6 vss 1f
.ends

.subckt pump up dn cp_en vc_hold cp vdd vss

* REFERENCE VOLTAGE
* Vref is 2/9 of VDD from nine equal units, so Icp*R1 follows VDD but not process or temperature.
xdiv1 vdd div1 vss sky130_fd_pr__res_high_po_0p69 l=20     $ 10 kohm units, 20 uA
xdiv2 div1 div2 vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv3 div2 div3 vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv4 div3 div4 vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv5 div4 div5 vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv6 div5 div6 vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv7 div6 vref vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv8 vref div8 vss sky130_fd_pr__res_high_po_0p69 l=20
xdiv9 div8 vss vss sky130_fd_pr__res_high_po_0p69 l=20
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10         $ 0.2 pF

* REFERENCE CURRENT
* Rref is four units drawn exactly like those of R1, so Icp*R1 = 8*Vref*R1/Rref holds over corners.
xref_a rref_top rr1 vss sky130_fd_pr__res_high_po_1p41 l=7.48     $ 2 kohm unit of R1
xref_b rr1 rr2 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xref_c rr2 rr3 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xref_d rr3 vss vss sky130_fd_pr__res_high_po_1p41 l=7.48
xfeed rref_top pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58        $ 50 uA reference unit
xref_tail ref_tail vdd vss sky130_fd_pr__res_high_po_0p35 l=48 $ 45 kohm, about 8 uA, and needs no start-up circuit
xref_in1 ref_d1 rref_top ref_tail ref_tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ long pair, offset well under 1 % of Vref
xref_in2 pref vref ref_tail ref_tail sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref_load1 ref_d1 ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ puts pref near 0.5 V, inside its range
xref_load2 pref ref_d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpref vdd pref sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.8 pF, dominant pole of the reference loop

* NMOS BIAS
xbias_p vbn pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ copy of the reference unit
xbias_n vbn vbn bias_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58        $ 50 uA unit of the sinks
xbias_switch bias_s vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ an eighth of a leg switch, same drop
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30              $ 1.8 pF, holds vbn while the legs switch

* SINK
* Each side has an output leg and a dummy leg, switched at their sources, so the bias lines
* see the same load whichever leg conducts. Eight 50 uA units a leg.
* The units are 0.75 um long because at 0.5 um the sink lost 5 % of its current between
* cp = 0.9 and 0.45 V at ff, 1.89 V, -40 C. Their width keeps vbn where it was, because vbn
* also biases the clamp and the amplifier tails.
xsink_on1 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ Vdsat under 0.2 V, output resistance for cp = 0.45 V
xsink_on2 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on3 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on4 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on5 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on6 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on7 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on8 cp vbn sn_on vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_on_switch sn_on up_on vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ gate load equal to the PMOS switch
xsink_off1 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ dummy leg, same as the output leg
xsink_off2 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off3 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off4 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off5 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off6 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off7 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off8 dummy vbn sn_off vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_off_switch sn_off up_off vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* SOURCE
* The source units are lengthened with the sink's. A longer sink alone left the switched charge
* unmatched and took the static phase error past 50 ps at ss, 1.71 V, -40 C.
xsource_on1 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58      $ gate area and overdrive of the sink unit
xsource_on2 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on3 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on4 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on5 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on6 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on7 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on8 cp vbp sp_on vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_on_switch sp_on dn_on_n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58    $ 40 mV at 400 uA, keeps cp = 1.35 V at slow_hot
xsource_off1 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ dummy leg
xsource_off2 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off3 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off4 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off5 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off6 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off7 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off8 dummy vbp sp_off vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsource_off_switch sp_off dn_off_n vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* REPLICA
xreplica_sink1 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ full-size copy of a leg
xreplica_sink2 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink3 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink4 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink5 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink6 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink7 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_sink8 replica vbn sn_replica vss sky130_fd_pr__nfet_01v8 w=5 l=0.75 ad=1.45 as=1.45 pd=10.58 ps=10.58
xreplica_nswitch sn_replica vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ always on, copies the switch drop
xreplica_source1 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source2 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source3 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source4 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source5 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source6 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source7 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_source8 replica vbp sp_replica vdd sky130_fd_pr__pfet_01v8 w=10 l=0.375 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreplica_pswitch sp_replica vss vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* AMPLIFIERS
xmatch replica cp vbp vbn pref vdd vss pump_amp             $ sets the source equal to the sink at cp
xcmiller replica vbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF Miller capacitor across the source stage
xcvbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30         $ 1.8 pF, holds Vsg of the sources while the legs switch
xfollow cp dummy dummy vbn pref vdd vss pump_amp            $ holds the dummy node at cp
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22      $ 1 pF, absorbs the dummy current while only one side is on

* SWITCH DRIVERS
* Both sides are drawn alike, so up and dn see the same load. The on switch of the sink and the
* off switch of the source are driven through an inverter, the other two through a transmission
* gate of the same delay, which gives each switch the polarity it needs.
* The NMOS switch turns on near 0.5 V and the PMOS switch near VDD - 1 V, so with equal edges the
* sink conducts longer. The sink inverter is made slightly weak in its pull-up to take that back
* (pump alone, 450 ps pulses: within 5 ps of zero at all three corners).
xup_nand_p1 up_n up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ drives 50 fF through the gate in about 40 ps
xup_nand_p2 up_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup_nand_n1 up_n up up_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup_nand_n2 up_s enable vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup_inv_p up_on up_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58   $ ratio trimmed for equal charge, see below
xup_inv_n up_on up_n vss vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
xup_tg_n up_off vdd up_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ same delay as the inverter
xup_tg_p up_off vss up_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

xdn_nand_p1 dn_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_nand_p2 dn_n enable vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_nand_n1 dn_n dn dn_s vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_nand_n2 dn_s enable vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_tg_n dn_on_n vdd dn_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn_tg_p dn_on_n vss dn_n vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdn_inv_p dn_off_n dn_n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ 2:1 for even edges into 50 fF
xdn_inv_n dn_off_n dn_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ENABLE BUFFER
* cp_en low steers both currents into the dummy, so cp sees none while the bias and both loops
* stay settled for the moment the loop is closed.
xenable_inv1_p enable_n cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ small input load on the logic
xenable_inv1_n enable_n cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenable_inv2_p enable enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ static line, speed is not needed
xenable_inv2_n enable enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HOLD AT VDD/2
xhold_inv1_p hold_n vc_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ static line, speed is not needed
xhold_inv1_n hold_n vc_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_inv2_p hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_inv2_n hold hold_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_top htop hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 70 ohm beside 2 kohm
xhold_r1 htop hmid vss sky130_fd_pr__res_high_po_1p41 l=7.48   $ 1 kohm source, so C1 barely pulls cp off VDD/2
xhold_r2 hmid hbot vss sky130_fd_pr__res_high_po_1p41 l=7.48
xhold_bot hbot hold vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58     $ matches the top switch
xhold_tg_n cp hold hmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58    $ carries the hold alone where |Vtp| nears VDD/2
xhold_tg_p cp hold_n hmid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* CLAMP
* A flipped voltage follower holds cp near 0.83 of VDD, so the varactors on vctrl stay under 1.65 V.
* Its sense current comes from cp, so it is kept near 2 uA, and it still leaks about 0.5 uA at
* cp = 1.35 V at slow_hot. A dn pulse that slews cp into the clamp overshoots it by about 0.15 V
* for half a nanosecond, which takes cp to 1.72 V at fast_cold while vctrl stays under 1.58 V.
xclamp_tap1 vdd clamp_tap vss sky130_fd_pr__res_high_po_0p35 l=8     $ six equal units, 5/6 of VDD less the replica current's drop
xclamp_tap2 clamp_tap clamp_div2 vss sky130_fd_pr__res_high_po_0p35 l=8
xclamp_tap3 clamp_div2 clamp_div3 vss sky130_fd_pr__res_high_po_0p35 l=8
xclamp_tap4 clamp_div3 clamp_div4 vss sky130_fd_pr__res_high_po_0p35 l=8
xclamp_tap5 clamp_div4 clamp_div5 vss sky130_fd_pr__res_high_po_0p35 l=8
xclamp_tap6 clamp_div5 vss vss sky130_fd_pr__res_high_po_0p35 l=8
xclamp_replica clamp_gate clamp_gate clamp_tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ weak inversion, same density as the sense device
xclamp_replica_bias clamp_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42           $ about 2 uA, tracks Icp
xclamp_gate_cap vdd clamp_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10     $ 0.2 pF, holds the gate against cp's steps
xclamp_sense clamp_sense clamp_gate cp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp_sense_bias clamp_sense vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp_shunt cp clamp_sense vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ sinks over 1 mA, small gate for speed

* WIRE LOADS
cw_div1 div1 vss 1f
cw_div2 div2 vss 1f
cw_div3 div3 vss 1f
cw_div4 div4 vss 1f
cw_div5 div5 vss 1f
cw_div6 div6 vss 1f
cw_div8 div8 vss 1f
cw_vref vref vss 5f
cw_rref_top rref_top vss 5f
cw_rr1 rr1 vss 1f
cw_rr2 rr2 vss 1f
cw_rr3 rr3 vss 1f
cw_ref_tail ref_tail vss 1f
cw_ref_d1 ref_d1 vss 1f
cw_pref pref vss 15f          $ to the reference mirror and both amplifier tails
cw_bias_s bias_s vss 0.5f
cw_vbn vbn vss 25f            $ along the sinks and the replica
cw_vbp vbp vss 25f
cw_sn_on sn_on vss 3.7f
cw_sn_off sn_off vss 3.7f
cw_sn_replica sn_replica vss 3.7f
cw_sp_on sp_on vss 6.2f
cw_sp_off sp_off vss 6.2f
cw_sp_replica sp_replica vss 6.2f
cw_replica replica vss 5f
cw_dummy dummy vss 5f
cw_up_n up_n vss 1f
cw_up_s up_s vss 0.3f
cw_up_on up_on vss 2f
cw_up_off up_off vss 2f
cw_dn_n dn_n vss 1.5f
cw_dn_s dn_s vss 0.3f
cw_dn_on_n dn_on_n vss 3f
cw_dn_off_n dn_off_n vss 3f
cw_enable_n enable_n vss 0.5f
cw_enable enable vss 2f
cw_hold_n hold_n vss 3f
cw_hold hold vss 3f
cw_htop htop vss 1f
cw_hmid hmid vss 2f
cw_hbot hbot vss 1f
cw_clamp_tap clamp_tap vss 2f
cw_clamp_div2 clamp_div2 vss 1f
cw_clamp_div3 clamp_div3 vss 1f
cw_clamp_div4 clamp_div4 vss 1f
cw_clamp_div5 clamp_div5 vss 1f
cw_clamp_gate clamp_gate vss 3f
cw_clamp_sense clamp_sense vss 2f
.ends
