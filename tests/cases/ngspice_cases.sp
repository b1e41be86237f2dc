wrdata cases for the measurement tests
* Generator of ngspice_tran.txt and ngspice_dc.txt beside it: run ngspice -b ngspice_cases.sp in this folder.
vp p 0 sin(0.9 0.5 1g)
vn n 0 sin(0.9 -0.5 1g)
vs s 0 0.5
r1 s m 1k
r2 m 0 3k
.options method=trap
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 20p 3n 0 20p
wrdata ngspice_tran.txt v(p) v(n)
dc vs 0 1.8 0.45
wrdata ngspice_dc.txt v(m)
.endc
.end
