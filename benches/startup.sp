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
* master current as the voltage across the core resistor; final value from the last 4 us
meas tran vrs_end avg v(xdut.rs) from=36u to=40u
meas tran va_end avg v(avdd) from=36u to=40u
meas tran iout_end avg i(vm1) from=36u to=40u
meas tran iavdd_end avg i(vavdd) from=36u to=40u
meas tran vo_end avg v(o1) from=36u to=40u
let outside = abs(v(xdut.rs) / vrs_end - 1) gt 0.05
let t_out = vecmax(outside * time)
let below = v(avdd) lt (0.9 * va_end)
let t90 = vecmax(below * time)
let settle = max(t_out - t90, 0)
let settle_us = settle * 1e6
* a core that never starts counts as never settled
let settle_us = settle_us + 40 * (vrs_end lt 0.02)
let ib_ua = iout_end * 1e6
let iavdd_ua = abs(iavdd_end) * 1e6
echo "settle_us = $&settle_us"
let t5_us = t_out * 1e6
let t90_us = t90 * 1e6
echo "t5_us = $&t5_us"
echo "t90_us = $&t90_us"
echo "ib_ua = $&ib_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "vdiode_v = $&vo_end"
.endc
.end
