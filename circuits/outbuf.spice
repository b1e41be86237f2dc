.subckt outbuf inp inn outp outn ib vdd vss

* BIAS
* The 20 uA feed drops across rbias above the mirror diode, so ib sits about
* 0.3 V above one VGS and sets the pair's gate level. The tank's own common
* mode (about 0.9 V) would leave the tail no headroom at the crossings.
xrbias ib bias vss sky130_fd_pr__res_high_po_0p35 l=17.5     $ 18 kohm, ib at 1.15 V (1.20 V at slow_hot, where the feed complies to 1.36 V)
xmdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ one finger of the tail
xmtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=272 l=0.35 nf=136 ad=39.44 as=40.02 pd=311.44 ps=316.02  $ 136 fingers for 2.5 mA; L=0.35 keeps Vdsat (0.19 V at slow_hot) under the 0.27 V the tail falls to at the crossings

* INPUT COUPLING
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51       $ 150 fF, passes 0.86 of the tank swing
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xrgp ib gatep vss sky130_fd_pr__res_high_po_0p35 l=19.5       $ 20 kohm, 3.4 ns with the gate, 1 % off the tank's Q
xrgn ib gaten vss sky130_fd_pr__res_high_po_0p35 l=19.5

* PAIR AND LOADS
xm1 outn gatep tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    $ 99 % switched at 0.5 V; 3 sigma offset 12 mV, where 3 % of duty takes 80 mV
xm2 outp gaten tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrloadn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=2.24    $ 200 ohm, 0.5 V swing, 20 ps with 100 fF
xrloadp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=2.24

* WIRE LOADS
cw_inp inp vss 1f        $ 10 um to the coupling capacitor
cw_inn inn vss 1f
cw_gatep gatep vss 1f
cw_gaten gaten vss 1f
cw_tail tail vss 3f      $ across the tail array
cw_bias bias vss 4f      $ gate line of 136 fingers
cw_ib ib vss 0.5f
cw_outp outp vss 2f      $ 20 um from the loads to the drains
cw_outn outn vss 2f
.ends
