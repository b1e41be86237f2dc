[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 110
res = "high"
cap = "high"
