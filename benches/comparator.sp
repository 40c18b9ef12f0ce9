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
let ha = mean(v(avdd)) / 2
compose expected values 1 0 1 0 1 1 0 1 0 1 0 1 1 0 0 1 0
let wrong = 0
let dmax = 0
let tlast = 0
let k = 0
* OUT and OUT_B 20 ns after each edge, OUT again just before the next edge
while k lt length(expected)
  let r = k + 1
  set r = "$&r"
  meas tran te$r when v(clk)=$&ha rise=$r
  let tsample = te$r + 20n
  let thold = te$r + 240n
  meas tran vo$r find v(out) at=$&tsample
  meas tran vb$r find v(out_b) at=$&tsample
  meas tran vh$r find v(out) at=$&thold
  let want = expected[k]
  let wrong = wrong + ((vo$r gt ha) ne want) + ((vb$r gt ha) eq want) + ((vh$r gt ha) ne want)
  if k gt 0
    if want ne expected[k - 1]
* delay from the edge to OUT at AVDD/2 wherever the decision changes
      if want
        meas tran dl$r trig v(clk) val=$&ha td=$&tlast rise=1 targ v(out) val=$&ha td=$&tlast rise=1
      else
        meas tran dl$r trig v(clk) val=$&ha td=$&tlast rise=1 targ v(out) val=$&ha td=$&tlast fall=1
      end
      let dmax = max(dmax, dl$r)
    end
  end
  let tlast = thold
  let k = k + 1
end
* supply current over one clock period, with the 5 uA bias input
meas tran icmp avg i(vavddc) from=$&te16 to=$&te17
meas tran ibias avg i(vib) from=$&te16 to=$&te17
let idd_ua = (abs(icmp) + abs(ibias)) * 1e6
* kickback on the ladder-like INN while it sits at 1.3 V
meas tran innmax max v(inn) from=$&te5 to=$&te7
meas tran innmin min v(inn) from=$&te5 to=$&te7
let kick_mv = max(innmax - 1.3, 1.3 - innmin) * 1e3
let delay_ns = dmax * 1e9
echo "delay_ns = $&delay_ns"
echo "wrong_decisions = $&wrong"
echo "idd_ua = $&idd_ua"
echo "kick_mv = $&kick_mv"
.endc
.end
