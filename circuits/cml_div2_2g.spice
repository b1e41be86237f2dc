* placeholder until the block is designed
.subckt cml_div2_2g inp inn outp outn ib vdd vss
r1 inp vss 1meg
r2 inn vss 1meg
r3 outp vss 1meg
r4 outn vss 1meg
r5 ib vss 1meg
r6 vdd vss 1meg
.ends
