* placeholder until the block is designed
.subckt filter cp vctrl vss
r1 cp vss 1meg
r2 vctrl vss 1meg
.ends
