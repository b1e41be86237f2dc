.subckt bank_unit p n on off vss
xc1 p a sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1   $ 78 fF, one unit step is 32 fF differential
xc2 n b sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xs a on b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ 30 ohm on, unit Q near 34, 7 fF differential off
xr1 a off vss sky130_fd_pr__res_high_po_0p35 l=40     $ 40 kohm, holds a and b at VDD while off so the swing never turns the switch on
xr2 b off vss sky130_fd_pr__res_high_po_0p35 l=40

* WIRE LOADS
cw_a a vss 1f
cw_b b vss 1f
.ends

.subckt bank p n vctrl b0 b1 b2 b3 vdd vss

* UNIT CELLS
xu0 p n b0 bn0 vss bank_unit
xu1a p n b1 bn1 vss bank_unit
xu1b p n b1 bn1 vss bank_unit
xu2a p n b2 bn2 vss bank_unit
xu2b p n b2 bn2 vss bank_unit
xu2c p n b2 bn2 vss bank_unit
xu2d p n b2 bn2 vss bank_unit
xu3a p n b3 bn3 vss bank_unit
xu3b p n b3 bn3 vss bank_unit
xu3c p n b3 bn3 vss bank_unit
xu3d p n b3 bn3 vss bank_unit
xu3e p n b3 bn3 vss bank_unit
xu3f p n b3 bn3 vss bank_unit
xu3g p n b3 bn3 vss bank_unit
xu3h p n b3 bn3 vss bank_unit

* CODE INVERTERS
xip0 bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xin3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* VARACTORS
* Inversion-mode pfet_01v8 with source and drain on vctrl and the n-well at
* VDD. L=0.15 gives the lowest threshold, which the bias below still needs.
xcvp p gp sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4      $ 1.63 pF, four times the varactor's largest capacitance
xcvn n gn sky130_fd_pr__cap_mim_m3_1 w=28.4 l=28.4
xvp vctrl gp vctrl vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6    $ 0.41 pF largest, 2.3 unit steps of tuning at typical
xvn vctrl gn vctrl vdd sky130_fd_pr__pfet_01v8 w=300 l=0.15 ad=87 as=87 pd=600.6 ps=600.6

* FIXED CAPACITANCE
* Two plates with their bottom plates on opposite sides keep the tank symmetric.
xcf1 p n sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6     $ 0.30 pF differential with xcf2, gives back what the lvt core adds
xcf2 n p sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* VARACTOR GATE BIAS
* With the n-well at VDD the varactor's |Vt| is about 0.85 V, so the gates sit
* at 66 mV to put the middle of the C(V) curve near vctrl = 0.9 V. The gates
* settle through rgp and rgn in about 40 ns.
xrgp gp vg vss sky130_fd_pr__res_high_po_0p35 l=20      $ 21 kohm, 0.6 % of the tank loss
xrgn gn vg vss sky130_fd_pr__res_high_po_0p35 l=20
xrt vdd vg vss sky130_fd_pr__res_high_po_0p35 l=170     $ 167 kohm
xrb vg vss vss sky130_fd_pr__res_high_po_0p35 l=5.5     $ 6.7 kohm, vg = 66 mV

* WIRE LOADS
cw_bn0 bn0 vss 2f
cw_bn1 bn1 vss 3f
cw_bn2 bn2 vss 5f
cw_bn3 bn3 vss 9f     $ 90 um across eight unit cells
cw_gp gp vss 2f
cw_gn gn vss 2f
cw_vg vg vss 3f
.ends
