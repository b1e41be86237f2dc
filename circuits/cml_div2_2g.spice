.subckt cml_div2_2g inp inn outp outn ib vdd vss

* BIAS
* Same bias as cml_div2_4g, at half its tail current.
xrbias ib bias vss sky130_fd_pr__res_high_po_0p35 l=20       $ 21 kohm, ib near 1.22 V at slow_hot
xmdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ as in cml_div2_4g
xcdec ib vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7              $ 100 fF
xmtailm tailm bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 15 units, 0.3 mA
xmtails tails bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CLOCK COUPLING
* The first stage's outputs sit near 1.4 V, too high for the clock pair, so
* they are coupled like the tank.
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=6 l=6            $ 76 fF, passes 0.8 of the first stage's swing
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrgp ib gatep vss sky130_fd_pr__res_high_po_0p35 l=20        $ 21 kohm, corner near 80 MHz
xrgn ib gaten vss sky130_fd_pr__res_high_po_0p35 l=20

* MASTER LATCH
xmclkm1 trackm gaten tailm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ twice the others, so the 0.25 V gate swing steers the tail fully at slow_hot
xmclkm2 holdm gatep tailm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdatam1 mastern outn trackm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half the first stage at half its current
xmdatam2 masterp outp trackm vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlatchm1 mastern masterp holdm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ twice the data pair, so the latch holds at 125 C with the resistors low
xmlatchm2 masterp mastern holdm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrloadm1 vdd masterp vss sky130_fd_pr__res_high_po_1p41 l=6.2   $ 1.7 kohm, 0.5 V swing
xrloadm2 vdd mastern vss sky130_fd_pr__res_high_po_1p41 l=6.2

* SLAVE LATCH
* Transparent while inp is high, like the first stage.
xmclks1 tracks gatep tails vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmclks2 holds gaten tails vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdatas1 outn masterp tracks vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdatas2 outp mastern tracks vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlatchs1 outn outp holds vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlatchs2 outp outn holds vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrloads1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=6.2
xrloads2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=6.2

* WIRE LOADS
cw_inp inp vss 3f           $ 30 um from the first stage
cw_inn inn vss 3f
cw_gatep gatep vss 2f
cw_gaten gaten vss 2f
cw_masterp masterp vss 2f
cw_mastern mastern vss 2f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_trackm trackm vss 0.5f
cw_holdm holdm vss 0.5f
cw_tracks tracks vss 0.5f
cw_holds holds vss 0.5f
cw_tailm tailm vss 1f
cw_tails tails vss 1f
cw_bias bias vss 2f
cw_ib ib vss 1f
.ends
