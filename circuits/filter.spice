.subckt filter cp vctrl vss

* R1 AND C1
* R1 is four 2 kohm units, the same units as the pump's reference resistor, so the two track.
* With Icp it sets the loop bandwidth, 1.6 to 1.8 MHz at 110 MHz/V and 3.1 to 3.4 MHz at 220 MHz/V.
xr1a cp r1a vss sky130_fd_pr__res_high_po_1p41 l=7.48      $ 2 kohm unit, heads included
xr1b r1a r1b vss sky130_fd_pr__res_high_po_1p41 l=7.48
xr1c r1b r1c vss sky130_fd_pr__res_high_po_1p41 l=7.48
xr1d r1c c1 vss sky130_fd_pr__res_high_po_1p41 l=7.48
xc1_1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5        $ 1.79 pF, largest legal plate; 32 make 57 pF, zero at 0.35 MHz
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
xc1_29 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_30 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_31 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc1_32 c1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5

* C2
* The varactors put 0.76 to 1.08 pF on vctrl at the lock points, which R3 joins to cp well below the
* third pole, so C2 is kept small and the second pole stays near 1/(2 pi R1 (C2 + varactors)).
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11            $ 0.25 pF, holds cp through the pump's pulses

* R3
* The varactors are the capacitor of the third pole, 150 to 210 MHz, so there is no C3.
xr3a cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.48    $ two 2 kohm units in parallel, 1 kohm
xr3b cp vctrl vss sky130_fd_pr__res_high_po_1p41 l=7.48

* WIRE LOADS
cw_r1a r1a vss 1f
cw_r1b r1b vss 1f
cw_r1c r1c vss 1f
cw_c1 c1 vss 45f        $ strap across the 32-plate array, about 450 um
.ends
