.subckt pfd ref fb up dn vdd vss
xinv up_n up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
