* placeholder until the block is designed
.subckt peak p n pd_clk pd_out ib vdd vss
r1 p vss 1meg
r2 n vss 1meg
r3 pd_clk vss 1meg
r4 pd_out vss 1meg
r5 ib vss 1meg
r6 vdd vss 1meg
.ends
