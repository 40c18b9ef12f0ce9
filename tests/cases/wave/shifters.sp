Level-shifter waveforms of known delays for the shifter measurement

* IN crosses 0.6 V at 20.5 and 120.5 ns. OUT crosses 1.65 V at 22.5 ns (2.0 ns) and 123.5 ns
* (3.0 ns); OUT_B at 24.0 ns (3.5 ns) and 121.5 ns (1.0 ns), the slowest. DOUT crosses 0.6 V at
* 22.3 ns, before OUT (-0.2 ns), and at 124.1 ns (0.6 ns). OUT_B falls over 2 ns, so its 20 to
* 80 % edge is 1.2 ns. 1 Gohm on each supply draws 3.3 and 1.2 nA.
vavdd avdd 0 3.3
vdvdd dvdd 0 1.2
ravdd avdd 0 1G
rdvdd dvdd 0 1G
vin in 0 pwl(0 0 20n 0 21n 1.2 120n 1.2 121n 0)
vout out 0 pwl(0 0 22n 0 23n 3.3 123n 3.3 124n 0)
vout_b out_b 0 pwl(0 3.3 23n 3.3 25n 0 121n 0 122n 3.3)
vdout dout 0 pwl(0 1.2 22.2n 1.2 22.4n 0 124n 0 124.2n 1.2)

.control
tran 0.05n 220n 0 0.05n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(in) v(out) v(out_b) v(dout) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
