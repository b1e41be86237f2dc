* placeholder until the block is designed
.subckt pump up dn cp_en vc_hold cp vdd vss
r1 up vss 1meg
r2 dn vss 1meg
r3 cp_en vss 1meg
r4 vc_hold vss 1meg
r5 cp vss 1meg
r6 vdd vss 1meg
.ends
