.subckt vco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib hold vdd vss
xcoil p n vss coil
xcore p n tail vdd vss core
xtail tail t0 t1 t2 t3 t4 ib hold vdd vss tail
xbank p n vctrl b0 b1 b2 b3 vdd vss bank
.ends
