comparator: delay and 1 mV decisions at 1.3 and 2.0 V common mode
* supplies; the comparator has its own AVDD source for its current
vavdd avdd 0 {vdd}
vavddc avddc 0 {vdd}
vavss avss 0 0
vdvdd dvdd 0 {dvdd}
vdvss dvss 0 0

* bias cell; its other outputs load NMOS diodes as in their blocks
xbias avdd avss nb1 nb2 nb3 ibias0 nb5 nb6 nb7 bias
vib ibias0 ibias 0
xd1 nb1 nb1 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd2 nb2 nb2 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd3 nb3 nb3 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd5 nb5 nb5 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd6 nb6 nb6 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1
xd7 nb7 nb7 avss avss sg13_hv_nmos w=5u l=4u ng=1 m=1

* 4 MHz clock at 1.2 V through a level shifter that also drives the other three comparators
vck cksrc 0 pulse(0 {dvdd} 97n 1n 1n 124n 250n)
rck cksrc ckin 1k
xup dvdd dvss avdd avss ckin clk clkb level_up
cclk clk avss 0.25p
cclkb clkb avss 0.3p

* inputs change 200 ns before each rising CLK edge (edge k at about 100 ns + k x 250 ns)
* INP from a low-impedance stage, INN from a ladder-like tap (20 kohm, 1 pF)
* decision  INP - INN  INN     expected
*  1        +100 mV    1.3 V   1
*  2          -1 mV    1.3 V   0
*  3          +1 mV    1.3 V   1
*  4        -100 mV    1.3 V   0
*  5          +1 mV    1.3 V   1
*  6        +100 mV    1.3 V   1
*  7          -1 mV    1.3 V   0
*  8        +100 mV    2.0 V   1
*  9          -1 mV    2.0 V   0
* 10          +1 mV    2.0 V   1
* 11        -100 mV    2.0 V   0
* 12          +1 mV    2.0 V   1
* 13        +100 mV    2.0 V   1
* 14          -1 mV    2.0 V   0
* 15   INP at 0.6 V    1.32 V  0   (range comparator at the start of a window)
* 16          +1 mV    1.32 V  1
* 17          -1 mV    1.32 V  0
vinp inpsrc 0 pwl(0 1.4
+ 150n 1.4 152n 1.299 400n 1.299 402n 1.301 650n 1.301 652n 1.2 900n 1.2 902n 1.301
+ 1150n 1.301 1152n 1.4 1400n 1.4 1402n 1.299 1650n 1.299 1652n 2.1 1900n 2.1 1902n 1.999
+ 2150n 1.999 2152n 2.001 2400n 2.001 2402n 1.9 2650n 1.9 2652n 2.001 2900n 2.001 2902n 2.1
+ 3150n 2.1 3152n 1.999 3400n 1.999 3402n 0.6 3650n 0.6 3652n 1.321 3900n 1.321 3902n 1.319)
rinp inpsrc inp 1k
vinn innsrc 0 pwl(0 1.3 1650n 1.3 1652n 2.0 3400n 2.0 3402n 1.32)
rinn innsrc inn 20k
cinn inn avss 1p

* device under test, loaded with a level_down and wire
xdut avddc avss ibias inp inn clk out out_b comparator
xdown avdd avss dvdd dvss out dout level_down
cdout dout dvss 20f
coutb out_b avss 20f

.save v(clk) v(out) v(out_b) v(avdd) v(inn) i(vavddc) i(vib)
.tran 1n 4350n
.control
run
* figures from benches/measure/wave.tcl, whose list of expected decisions follows the table above
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(clk) v(out) v(out_b) v(avdd) v(inn) i(vavddc) i(vib)
.endc
.end
