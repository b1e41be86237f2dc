.subckt filter cp vctrl vss
xr1 cp mid vss sky130_fd_pr__res_high_po_1p41 l=7.48
q1 mid vss cp npn
.ends
