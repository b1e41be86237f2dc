* placeholder until the block is designed
.subckt core p n tail vdd vss
r1 p vss 1meg
r2 n vss 1meg
r3 tail vss 1meg
r4 vdd vss 1meg
.ends
