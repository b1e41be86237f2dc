* placeholder until the block is designed
.subckt tail tail t0 t1 t2 t3 t4 ib vdd vss
r1 tail vss 1meg
r2 t0 vss 1meg
r3 t1 vss 1meg
r4 t2 vss 1meg
r5 t3 vss 1meg
r6 t4 vss 1meg
r7 ib vss 1meg
r8 vdd vss 1meg
.ends
