level shifters: delay and static current
* supplies
vavdd avdd 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
vdvss dvss 0 0

* sequencer-like drive, 1 ns edges through 1 kohm
vin src 0 pulse(0 {dvdd} 20n 1n 1n 99n 200n)
rin src in 1k

* 1.2 V to AVDD; outputs load 0.3 pF of switch gates and wire
xup dvdd dvss avdd avss in out out_b level_up
cout out avss 0.3p
coutb out_b avss 0.3p

* AVDD to 1.2 V, driven from the shifted output, loaded with 20 fF
xdown avdd avss dvdd dvss out dout level_down
cdout dout dvss 20f

.save v(in) v(out) v(out_b) v(dout) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.tran 0.05n 220n
.control
run
* figures from benches/measure/wave.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(in) v(out) v(out_b) v(dout) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
.endc
.end
