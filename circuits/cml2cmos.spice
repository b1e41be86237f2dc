* placeholder until the block is designed
.subckt cml2cmos inp inn out ib vdd vss
r1 inp vss 1meg
r2 inn vss 1meg
r3 out vss 1meg
r4 ib vss 1meg
r5 vdd vss 1meg
.ends
