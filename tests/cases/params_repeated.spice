.param supply=1.8
.param supply=1.7
