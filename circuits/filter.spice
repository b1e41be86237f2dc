.subckt filter cp vctrl vss

* R1 AND C1
* R1 is four 2 kohm units, the same units as the pump's reference resistor, so the two track.
xr1a cp r1a vss sky130_fd_pr__res_high_po_1p41 l=7.48      $ 2 kohm unit, heads included
xr1b r1a r1b vss sky130_fd_pr__res_high_po_1p41 l=7.48
xr1c r1b r1c vss sky130_fd_pr__res_high_po_1p41 l=7.48
xr1d r1c c1 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xc1_1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5        $ 1.79 pF, largest legal plate; 28 make 50 pF
xc1_2 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_3 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_4 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_5 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_6 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_7 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_8 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_9 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_10 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_11 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_12 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_13 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_14 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_15 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_16 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_17 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_18 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_19 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_20 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_21 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_22 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_23 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_24 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_25 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_26 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_27 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_28 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5

* C2
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85      $ 0.8 pF

* R3 AND C3
xr3 cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.48     $ 2 kohm, one unit
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85     $ 0.2 pF

* WIRE LOADS
cw_r1a r1a vss 1f
cw_r1b r1b vss 1f
cw_r1c r1c vss 1f
cw_c1 c1 vss 40f        $ strap across the 28-plate array, about 400 um
.ends
