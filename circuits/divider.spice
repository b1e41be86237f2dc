.subckt divider p n fb ib1 ib2 ib3 vdd vss

* The CML stages hold their state on masterp, mastern and their outputs
* (xcml4g with clk2g_p, clk2g_n and xcml2g with clk1g_p, clk1g_n). A run that
* starts from given states presets them with .ic, because a balanced stage
* stays balanced in a noiseless transient.
xcml4g p n clk2g_p clk2g_n ib1 vdd vss cml_div2_4g
xcml2g clk2g_p clk2g_n clk1g_p clk1g_n ib2 vdd vss cml_div2_2g
xconvert clk1g_p clk1g_n clk1g ib3 vdd vss cml2cmos
xtspc clk1g clk500m vdd vss tspc_div2
xdiv4 clk500m fb vdd vss div4
.ends
