.subckt pll ref iref b0 b1 b2 b3 t0 t1 t2 t3 t4 cp_en vc_hold pd_clk fb pd_out phase_bad phase_early outp outn vdd vss
xbias iref ib_tail ib_div1 ib_div2 ib_c2c ib_peak ib_buf vdd vss bias
xpfd ref fb up dn phase_bad phase_early vdd vss pfd
xpump up dn cp_en vc_hold cp vdd vss pump
xfilter cp vctrl vss filter
xvco p n vctrl b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_tail vc_hold vdd vss vco
xdivider p n fb ib_div1 ib_div2 ib_c2c vdd vss divider
xpeak p n pd_clk pd_out ib_peak vdd vss peak
xoutbuf p n outp outn ib_buf vdd vss outbuf

* WIRE LOADS
cw_up up vss 5f             $ 50 um from the PFD to the pump
cw_dn dn vss 5f
cw_cp cp vss 10f            $ 100 um to the filter
cw_vctrl vctrl vss 10f      $ 100 um to the varactors
cw_ib_div1 ib_div1 vss 15f  $ bias feeds run about 150 um
cw_ib_div2 ib_div2 vss 15f
cw_ib_c2c ib_c2c vss 15f
cw_ib_peak ib_peak vss 15f
cw_ib_buf ib_buf vss 15f
cw_ib_tail ib_tail vss 10f
.ends
