Kobalt-span autorange: one auto-ranged frame of charge_pc, whole circuit
* The locked charges sit at 80 % of the upper boundary of ranges 7 (12 pC), 6, 5 and 0, so a wrong decision shows
* as an output below 40 % or over full scale. The photocurrent runs from 1 us before the window to 1 us after it.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param window = {tfirst + 8*tclk}
.param q = {charge_pc*1p}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0
ipd in 0 pwl(0 0 {window - 1u} 0 {window - 1u + 2n} {q/25u} {window + 26u} {q/25u} {window + 26u + 2n} 0)

* Designed range at the corner's MIM density, from the boundaries of the range table
.param boundary_scale = {cmim*1p}
.param range_designed = {q > 6.48*boundary_scale ? 7 : q > 3.24*boundary_scale ? 6 : q > 1.62*boundary_scale ? 5
+ : q > 1.19*boundary_scale ? 4 : q > 0.81*boundary_scale ? 3 : q > 0.405*boundary_scale ? 2
+ : q > 0.2025*boundary_scale ? 1 : 0}
vcharge charge_param 0 {charge_pc}
vrange range_param 0 {range_designed}

.save v(charge_param) v(range_param) v(cmim_param) v(avdd) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0)
.save v(valid) v(ovr) i(vavdd) i(vdvdd) i(vref_source)

.control
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic

* Power over the 120 cycles of the frame
let t1 = tfirst
let t2 = tfirst + 120*tclk
meas tran iavdd avg i(vavdd) from=$&t1 to=$&t2
meas tran idvdd avg i(vdvdd) from=$&t1 to=$&t2
meas tran ivref avg i(vref_source) from=$&t1 to=$&t2
let avdd_v = v(avdd)[length(v(avdd)) - 1]
let dvdd_v = v(dvdd)[length(v(dvdd)) - 1]
echo "avdd_v,iavdd_a,dvdd_v,idvdd_a,vref_v,ivref_a" > power.csv
echo "$&avdd_v,$&iavdd,$&dvdd_v,$&idvdd,2.0,$&ivref" >> power.csv

* A vector needs two values, so the one frame's entries are given twice.
let nframes = 1
let qv = v(charge_param)[0]
let rv = v(range_param)[0]
compose charges values $&qv $&qv
compose ranges values $&rv $&rv
compose ovrs values 0 0
compose clips values 0 0
.endc
.include $ROOT/benches/frames_record.inc
.end
