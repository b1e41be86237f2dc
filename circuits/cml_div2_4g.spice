.subckt cml_div2_4g inp inn outp outn ib vdd vss

* BIAS
* The 20 uA feed drops across rbias above the mirror diode, so ib sits about
* 0.4 V above one VGS and biases the clock gates. Taken straight from the tank
* (about 0.9 V) the clock pair would leave the tail no headroom at slow_hot.
xrbias ib bias vss sky130_fd_pr__res_high_po_0p35 l=20       $ 21 kohm, ib near 1.22 V at slow_hot, under the feed's 1.36 V compliance
xmdiode bias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ Vdsat under 0.2 V at slow_hot
xcdec ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10            $ 200 fF, quiets the clock gate bias
xmtailm tailm bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ 30 units, 0.6 mA
xmtails tails bias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CLOCK COUPLING
xccp inp gatep sky130_fd_pr__cap_mim_m3_1 w=5 l=5            $ 53 fF, passes about 0.8 of the tank swing
xccn inn gaten sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrgp ib gatep vss sky130_fd_pr__res_high_po_0p35 l=20        $ 21 kohm, corner near 120 MHz
xrgn ib gaten vss sky130_fd_pr__res_high_po_0p35 l=20

* MASTER LATCH
xmclkm1 trackm gaten tailm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ most of the 12 fF the tank sees on each side
xmclkm2 holdm gatep tailm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdatam1 mastern outn trackm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ low VGS keeps the clock pair out of deep triode
xmdatam2 masterp outp trackm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlatchm1 mastern masterp holdm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ gm R near 2 in hold at slow_hot
xmlatchm2 masterp mastern holdm vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrloadm1 vdd masterp vss sky130_fd_pr__res_high_po_1p41 l=3.2   $ 1 kohm, 0.6 V swing
xrloadm2 vdd mastern vss sky130_fd_pr__res_high_po_1p41 l=3.2

* SLAVE LATCH
* Transparent while inp is high, so the outputs toggle just after the rising
* crossing of inp - inn. The delay measured by the div bench relies on this.
xmclks1 tracks gatep tails vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmclks2 holds gaten tails vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdatas1 outn masterp tracks vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdatas2 outp mastern tracks vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlatchs1 outn outp holds vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmlatchs2 outp outn holds vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrloads1 vdd outp vss sky130_fd_pr__res_high_po_1p41 l=3.2
xrloads2 vdd outn vss sky130_fd_pr__res_high_po_1p41 l=3.2

* WIRE LOADS
cw_inp inp vss 1f           $ 10 um to the coupling capacitor
cw_inn inn vss 1f
cw_gatep gatep vss 3f       $ four gates in two latches
cw_gaten gaten vss 3f
cw_masterp masterp vss 3f   $ 30 um, master to slave
cw_mastern mastern vss 3f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_trackm trackm vss 0.5f
cw_holdm holdm vss 0.5f
cw_tracks tracks vss 0.5f
cw_holds holds vss 0.5f
cw_tailm tailm vss 2f       $ across 20 tail devices
cw_tails tails vss 2f
cw_bias bias vss 4f         $ gate line of both tails
cw_ib ib vss 1f
.ends
