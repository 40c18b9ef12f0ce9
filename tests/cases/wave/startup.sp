Bias start-up waveforms of known settling time for the start-up measurement

* AVDD ramps from 0 at 1 us to 3.3 V at 6 us, so it passes 90 % at 5.5 us. The core voltage
* rises from 8 us as 0.5 (1 - exp(-t/1us)) and stays within 5 % from 8 us + ln(20) us = 10.996 us,
* so the settling time is 5.496 us.
vavdd avdd 0 pwl(0 0 1u 0 6u 3.3)
ravdd avdd 0 66k
.subckt core
Brs rs 0 V = time > 8u ? 0.5 * (1 - exp(-(time - 8u) / 1u)) : 0
Rrs rs 0 1k
.ends
xdut core
vo1 o1 0 0.88
vdrive drive 0 1
rdrive drive m 200k
vm1 m 0 0

.control
tran 10n 40u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(avdd) v(xdut.rs) i(vm1) i(vavdd) v(o1)
.endc
.end
