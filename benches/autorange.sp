Kobalt-span autorange: four auto-ranged frames, whole circuit
* Charges at 80 % of the upper boundary of ranges 7 (12 pC), 6, 5 and 0. A wrong decision shows as an output
* below 40 % or over full scale. The photocurrent runs from 1 us before each window to 1 us after it.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param q0 = 9.6p q1 = 5.184p q2 = 2.592p q3 = 0.162p
.func window(i) {tfirst + i*tframe + 8*tclk}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

ipd in 0 pwl(0 0
+ {window(0) - 1u} 0 {window(0) - 1u + 2n} {q0/25u} {window(0) + 26u} {q0/25u} {window(0) + 26u + 2n} 0
+ {window(1) - 1u} 0 {window(1) - 1u + 2n} {q1/25u} {window(1) + 26u} {q1/25u} {window(1) + 26u + 2n} 0
+ {window(2) - 1u} 0 {window(2) - 1u + 2n} {q2/25u} {window(2) + 26u} {q2/25u} {window(2) + 26u + 2n} 0
+ {window(3) - 1u} 0 {window(3) - 1u + 2n} {q3/25u} {window(3) + 26u} {q3/25u} {window(3) + 26u + 2n} 0)

.save v(cmim_param) v(avdd) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)
.save i(vavdd) i(vdvdd) i(vref_source)

.control
compose charges values 9.6 5.184 2.592 0.162
compose ranges values 7 6 5 0
compose ovrs values 0 0 0 0
compose clips values 0 0 0 0
let nframes = 4
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 3*tframe + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic

* Power over the second frame
let t1 = tfirst + tframe
let t2 = tfirst + 2*tframe
meas tran iavdd avg i(vavdd) from=$&t1 to=$&t2
meas tran idvdd avg i(vdvdd) from=$&t1 to=$&t2
meas tran ivref avg i(vref_source) from=$&t1 to=$&t2
let avdd_v = v(avdd)[length(v(avdd)) - 1]
let dvdd_v = v(dvdd)[length(v(dvdd)) - 1]
echo "avdd_v,iavdd_a,dvdd_v,idvdd_a,vref_v,ivref_a" > power.csv
echo "$&avdd_v,$&iavdd,$&dvdd_v,$&idvdd,2.0,$&ivref" >> power.csv
.endc
.include $ROOT/benches/frames_record.inc
.end
