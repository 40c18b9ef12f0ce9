Kobalt-span overrange: how OVR frames read, whole circuit at tt
* Frame 0 is steady light of 1.15 pC that crosses V_RC after the decision deadline at cycle 99. It must raise OVR,
* and its range-3 output lies within 0.9 FS and reads right. Frame 1 is a 2.0 pC pulse inside cycles 100 to 107,
* which clips at gain 8: it must raise OVR with the output past 0.9 FS.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param q0 = 1.15p q1 = 2.0p
.func window(i) {tfirst + i*tframe + 8*tclk}
.func late(i) {tfirst + i*tframe + 100.5*tclk}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

ipd in 0 pwl(0 0
+ {window(0) - 1u} 0 {window(0) - 1u + 2n} {q0/25u} {window(0) + 26u} {q0/25u} {window(0) + 26u + 2n} 0)
ilate in 0 pwl(0 0 {late(1)} 0 {late(1) + 2n} {q1/1.5u} {late(1) + 1.5u} {q1/1.5u} {late(1) + 1.5u + 2n} 0)

.save v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)

.control
compose charges values 1.15 2.0
compose ranges values 3 3
compose ovrs values 1 1
compose clips values 0 1
let nframes = 2
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + tframe + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic
.endc
.include $ROOT/benches/frames_record.inc
.end
