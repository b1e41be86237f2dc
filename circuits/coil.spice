* placeholder until the block is designed
.subckt coil p n vss
r1 p vss 1meg
r2 n vss 1meg
.ends
