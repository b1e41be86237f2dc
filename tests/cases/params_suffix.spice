.param supply=1.8
.param pump_current=400u
