.param supply=
