.subckt pfd ref fb up dn phase_bad phase_early vdd vss
xinv upn up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xinv2 dn_n dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
