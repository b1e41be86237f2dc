.subckt core p n tail vdd vss

* NMOS PAIR
* Low-threshold devices, because at ss, 1.71 V and -40 C the standard pair
* and the PMOS pair took all but a few mV of the supply and left the tail off.
xmn1 p n tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58     $ about 100 mV less VGS than nfet_01v8 at ss and -40 C
xmn2 n p tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PMOS PAIR
xmp1 p n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58    $ shortest binned L of the lvt PMOS, W=150 leaves the tail 24 mV more than W=100
xmp2 n p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=43.5 as=43.5 pd=300.58 ps=300.58

* TAIL FILTER
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30     $ 1.8 pF, 11 ohm at twice the tank frequency

* WIRE LOADS
cw_p p vss 10f        $ 100 um of tank route to the bank and the loads
cw_n n vss 10f
.ends
