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
let ha = mean(v(avdd)) / 2
let hd = mean(v(dvdd)) / 2
meas tran tup_r trig v(in) val=$&hd rise=1 targ v(out) val=$&ha rise=1
meas tran tup_f trig v(in) val=$&hd fall=1 targ v(out) val=$&ha fall=1
meas tran tupb_r trig v(in) val=$&hd rise=1 targ v(out_b) val=$&ha fall=1
meas tran tupb_f trig v(in) val=$&hd fall=1 targ v(out_b) val=$&ha rise=1
meas tran tdn_r trig v(out) val=$&ha rise=1 targ v(dout) val=$&hd fall=1
meas tran tdn_f trig v(out) val=$&ha fall=1 targ v(dout) val=$&hd rise=1
let a20 = mean(v(avdd)) * 0.2
let a80 = mean(v(avdd)) * 0.8
meas tran er_out trig v(out) val=$&a20 rise=1 targ v(out) val=$&a80 rise=1
meas tran ef_out trig v(out) val=$&a80 fall=1 targ v(out) val=$&a20 fall=1
meas tran er_outb trig v(out_b) val=$&a20 rise=1 targ v(out_b) val=$&a80 rise=1
meas tran ef_outb trig v(out_b) val=$&a80 fall=1 targ v(out_b) val=$&a20 fall=1
meas tran ia_hi avg i(vavdd) from=90n to=118n
meas tran id_hi avg i(vdvdd) from=90n to=118n
meas tran ia_lo avg i(vavdd) from=190n to=218n
meas tran id_lo avg i(vdvdd) from=190n to=218n
let up = max(max(tup_r, tup_f), max(tupb_r, tupb_f))
let dn = max(tdn_r, tdn_f)
let ihi = abs(ia_hi) + abs(id_hi)
let ilo = abs(ia_lo) + abs(id_lo)
let up_ns = up * 1e9
let down_ns = dn * 1e9
let static_na = max(ihi, ilo) * 1e9
echo "up_delay_ns = $&up_ns"
echo "down_delay_ns = $&down_ns"
let edge_ns = max(max(er_out, ef_out), max(er_outb, ef_outb)) * 1e9
echo "up_edge_ns = $&edge_ns"
echo "static_na = $&static_na"
.endc
.end
