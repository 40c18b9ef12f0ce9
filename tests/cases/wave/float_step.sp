Integrator output of known float step and test step for the float-step measurement

* OUT drifts by 1 mV from 0.85 to 0.98 us, steps up by 2.2 mV at the float edge (1 us) and by 108 mV
* with the test charge of 162 fC (2.25 us), so the float step stands for 162 x 2.2 / 108 = 3.3 fC.
vout out 0 pwl(0 0.6 0.85u 0.6 0.98u 0.601 1u 0.601 1.2u 0.6032 2.25u 0.6032 2.5u 0.7112 3.6u 0.7112)
rout out 0 1k
vqtest qtest_param 0 162
rq qtest_param 0 1k

.control
tran 5n 3.6u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(out) v(qtest_param)
.endc
.end
