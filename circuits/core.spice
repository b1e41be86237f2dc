.subckt core p n tail vdd vss

* NMOS PAIR
xmn1 p n tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58     $ with the PMOS pair, starts from tail code 4 at 4 GHz
xmn2 n p tail vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS PAIR
* pfet_01v8 needs about 1 V of VSG for 1.5 mA at this width, so the pair is
* made wide to leave the tail mirror some headroom.
xmp1 p n vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
xmp2 n p vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6

* TAIL FILTER
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30     $ 1.8 pF, 11 ohm at twice the tank frequency

* WIRE LOADS
cw_p p vss 10f        $ 100 um of tank route to the bank and the loads
cw_n n vss 10f
.ends
