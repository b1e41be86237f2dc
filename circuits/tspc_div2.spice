* placeholder until the block is designed
.subckt tspc_div2 clk out vdd vss
r1 clk vss 1meg
r2 out vss 1meg
r3 vdd vss 1meg
.ends
