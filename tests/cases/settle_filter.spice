.subckt other a b
r1 a b 1k
.ends
.subckt filter cp vctrl vss
xr1 cp mid vss sky130_fd_pr__res_high_po_1p41 l=7.48      $ 2 kohm
xc1 mid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.5
xc2 cp vss sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
r3 cp vctrl 2k
c3 vctrl vss 0.2p
cw_mid mid vss 40f
.ends
