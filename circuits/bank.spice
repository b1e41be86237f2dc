.subckt bank_unit p n on off vss
xc1 p a sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1   $ 78 fF, one unit step is 32 fF differential
xc2 n b sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xs a on b vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58    $ 30 ohm on, unit Q near 34, 7 fF differential off
xr1 a off vss sky130_fd_pr__res_high_po_0p35 l=40     $ 40 kohm, about 4 % of the tank loss with every unit off
xr2 b off vss sky130_fd_pr__res_high_po_0p35 l=40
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
* An off unit holds a and b at off_bias (about 1 V), not at VDD. The MIM couples
* about 0.82 of the tank swing onto them, and from VDD the off switch saw 2.2 to
* 2.45 V. An on unit holds them at on_bias (about 90 mV), because the tank's
* common-mode ripple took them 64 mV below ground with a low-loss coil.
xip0 bn0 b0 off_bias off_bias sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ 8 um a unit, lvt because off_bias leaves only 0.85 V of VSG at ss and -40 C, own n-well on off_bias
xip1 bn1 b1 off_bias off_bias sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xip2 bn2 b2 off_bias off_bias sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xip3 bn3 b3 off_bias off_bias sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.58 ps=128.58
xin0 bn0 b0 on_bias vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    $ 0.5 um a unit
xin1 bn1 b1 on_bias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 bn2 b2 on_bias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3 bn3 b3 on_bias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SWITCH BIAS
* A divider alone can't hold off_bias while bands switch, because eight units
* turning off draw 1.7 pC. The follower sources that charge within a few ns,
* and the nodes of a unit that turns off settle within 10 mV in under 50 ns.
xrft vdd follower_gate vss sky130_fd_pr__res_high_po_0p35 l=20      $ 20.8 kohm
xrfb follower_gate vss vss sky130_fd_pr__res_high_po_0p35 l=155     $ 152 kohm, gate at 0.88 VDD
xcfg follower_gate vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8      $ 0.2 pF
xmf vdd follower_gate off_bias vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 0.4 mA within 0.15 V of its bias point
xrfs off_bias on_bias vss sky130_fd_pr__res_high_po_0p35 l=45.3      $ 45.5 kohm, 20 uA
xrfl on_bias vss vss sky130_fd_pr__res_high_po_0p35 l=3.2           $ 4.5 kohm, on_bias at 0.09 of off_bias
xcft off_bias vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7         $ 0.5 pF
xcfl on_bias vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7          $ 0.5 pF

* VARACTORS
* Inversion-mode low-threshold PMOS with the n-well on vctrl, so gate to well
* equals gate to channel and no junction is forward-biased. The coupling
* capacitor is 2.3 times the varactor's largest capacitance and passes about
* 0.7 of the tank swing to the gate at the top of the tuning range, which
* keeps gate to channel under 1.9 V up to vctrl = 1.65 V.
xcvp p gp sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3      $ 0.76 pF
xcvn n gn sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
xvp vctrl gp vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=16    $ 0.09 to 0.33 pF, shortest binned L of the lvt PMOS
xvn vctrl gn vctrl vctrl sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=16

* FIXED CAPACITANCE
* Two plates with their bottom plates on opposite sides keep the tank symmetric.
xcf1 p n sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15     $ 0.35 pF differential with xcf2 and its extracted plate overlap, puts 4.0 GHz within 0.3 band step of a band centre at every corner
xcf2 n p sky130_fd_pr__cap_mim_m3_1 w=9.15 l=9.15

* VARACTOR GATE BIAS
* The varactor's C(V) is centred near 0.5 V source to gate, so the gates sit at
* 0.21 VDD to put the middle of each band near vctrl = VDD/2.
xrgp gp vg vss sky130_fd_pr__res_high_po_0p35 l=14      $ 15 kohm, about 0.7 % of the tank loss
xrgn gn vg vss sky130_fd_pr__res_high_po_0p35 l=14
xrt vdd vg vss sky130_fd_pr__res_high_po_0p35 l=44.8    $ 45 kohm
xrb vg vss vss sky130_fd_pr__res_high_po_0p35 l=11      $ 12.1 kohm, vg = 0.38 V

.ends
