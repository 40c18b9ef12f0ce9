Kobalt-span frames8: one frame of the table below, chosen by frame, whole circuit at tt
* Frames 0 to 7 hold steady light in the middle of each range. Frame 8 crosses V_RC just before the decision
* deadline at cycle 99 and must switch to range 4. Frame 9 is a 1.2 pC pulse inside cycles 100 to 107, which
* must raise OVR with a sound range-3 output.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param window = {tfirst + 8*tclk}
.param late = {tfirst + 100.5*tclk}

* Cases: steady charge (pC), late pulse (pC), designed range and OVR
.func steady_pc(i) {i == 0 ? 0.1 : i == 1 ? 0.3 : i == 2 ? 0.6 : i == 3 ? 0.95 : i == 4 ? 1.35 : i == 5 ? 2.4
+ : i == 6 ? 4.8 : i == 7 ? 9.0 : i == 8 ? 1.22 : 0}
.func late_pc(i) {i == 9 ? 1.2 : 0}
.func range_designed(i) {i < 8 ? i : i == 8 ? 4 : 3}
.func ovr_designed(i) {i == 9 ? 1 : 0}
.param q = {steady_pc(frame)*1p}
.param q_late = {late_pc(frame)*1p}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

* Steady light from 1 us before the window to 1 us after it, and the late pulse, 1.5 us long from cycle 100.5
ipd in 0 pwl(0 0 {window - 1u} 0 {window - 1u + 2n} {q/25u} {window + 26u} {q/25u} {window + 26u + 2n} 0)
ilate in 0 pwl(0 0 {late} 0 {late + 2n} {q_late/1.5u} {late + 1.5u} {q_late/1.5u} {late + 1.5u + 2n} 0)

vcharge charge_param 0 {steady_pc(frame) + late_pc(frame)}
vrange range_param 0 {range_designed(frame)}
vovr ovr_param 0 {ovr_designed(frame)}
vframe frame_param 0 {frame}

.save v(charge_param) v(range_param) v(ovr_param) v(frame_param) v(cmim_param) v(dvdd) v(out) v(sar) v(vref)
.save v(range2) v(range1) v(range0) v(valid) v(ovr)

.control
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic

* A vector needs two values, so the one frame's entries are given twice.
let nframes = 1
let qv = v(charge_param)[0]
let rv = v(range_param)[0]
let ov = v(ovr_param)[0]
compose charges values $&qv $&qv
compose ranges values $&rv $&rv
compose ovrs values $&ov $&ov
compose clips values 0 0
.endc
.include $ROOT/benches/frames_record.inc
.end
