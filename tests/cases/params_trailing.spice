.param supply=1.8 junk
