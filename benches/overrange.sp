Kobalt-span overrange: how OVR frames read, one whole-circuit frame at tt
* Frame 0 is steady light of 1.15 pC that crosses V_RC after the decision deadline at cycle 99. It must raise OVR,
* and its range-3 output lies within 0.9 FS and reads right. Frame 1 is a 2.0 pC pulse inside cycles 100 to 107,
* which clips at gain 8: it must raise OVR with the output past 0.9 FS.

.include $ROOT/benches/channel.inc
.param frame = 0
.param tfirst = 4u
.param tframe = {122*tclk}
.param window = {tfirst + 8*tclk}
.param late = {tfirst + 100.5*tclk}
.param q_steady = {frame == 0 ? 1.15p : 0}
.param q_late = {frame == 1 ? 2.0p : 0}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

ipd in 0 pwl(0 0 {window - 1u} 0 {window - 1u + 2n} {q_steady/25u} {window + 26u} {q_steady/25u}
+ {window + 26u + 2n} 0)
ilate in 0 pwl(0 0 {late} 0 {late + 2n} {q_late/1.5u} {late + 1.5u} {q_late/1.5u} {late + 1.5u + 2n} 0)

vframe frame_param 0 {frame}

.save v(frame_param) v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)

.control
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic

* A vector needs two values, so the one frame's entries are given twice.
let nframes = 1
let late_pulse = v(frame_param)[0]
let qv = 1.15 + 0.85*late_pulse
compose charges values $&qv $&qv
compose ranges values 3 3
compose ovrs values 1 1
compose clips values $&late_pulse $&late_pulse
.endc
.include $ROOT/benches/frames_record.inc
.end
