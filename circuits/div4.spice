* placeholder until the block is designed
.subckt div4 clk fb vdd vss
r1 clk vss 1meg
r2 fb vss 1meg
r3 vdd vss 1meg
.ends
