* placeholder until the block is designed
.subckt bank p n vctrl b0 b1 b2 b3 vdd vss
r1 p vss 1meg
r2 n vss 1meg
r3 vctrl vss 1meg
r4 b0 vss 1meg
r5 b1 vss 1meg
r6 b2 vss 1meg
r7 b3 vss 1meg
r8 vdd vss 1meg
.ends
