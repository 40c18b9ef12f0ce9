bias start-up from an AVDD ramp
* AVDD rises from 0 in 5 us
vavdd avdd 0 pwl(0 0 1u 0 6u {vdd})
vavss avss 0 0

* each output into an NMOS diode like the receiving blocks' (5 units of 1u/4u)
xdut avdd avss o1 o2 o3 o4 o5 o6 o7 bias
vm1 o1 d1 0
xd1 d1 d1 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd2 o2 o2 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd3 o3 o3 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd4 o4 o4 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd5 o5 o5 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd6 o6 o6 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd7 o7 o7 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1

.save v(avdd) v(xdut.rs) i(vm1) i(vavdd) v(o1) v(o4)
.tran 10n 40u
.control
run
* figures from benches/measure/wave.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(avdd) v(xdut.rs) i(vm1) i(vavdd) v(o1)
.endc
.end
