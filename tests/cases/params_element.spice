.param supply=1.8
vdd vdd 0 1.8
