Kobalt-span frames8: one charge in each of the eight ranges and two late-decision cases, whole circuit at tt
* Frames 0 to 7 hold a charge in the middle of each range. Frame 8 crosses V_RC just before the decision
* deadline at cycle 99 and must switch to range 4. Frame 9 is a 1.2 pC pulse inside cycles 100 to 107, which
* must raise OVR with a sound range-3 output.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param q0 = 0.1p q1 = 0.3p q2 = 0.6p q3 = 0.95p q4 = 1.35p q5 = 2.4p q6 = 4.8p q7 = 9.0p
.param q8 = 1.22p q9 = 1.2p
.func window(i) {tfirst + i*tframe + 8*tclk}
.func late(i) {tfirst + i*tframe + 100.5*tclk}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

* Steady light from 1 us before each window to 1 us after it
ipd in 0 pwl(0 0
+ {window(0) - 1u} 0 {window(0) - 1u + 2n} {q0/25u} {window(0) + 26u} {q0/25u} {window(0) + 26u + 2n} 0
+ {window(1) - 1u} 0 {window(1) - 1u + 2n} {q1/25u} {window(1) + 26u} {q1/25u} {window(1) + 26u + 2n} 0
+ {window(2) - 1u} 0 {window(2) - 1u + 2n} {q2/25u} {window(2) + 26u} {q2/25u} {window(2) + 26u + 2n} 0
+ {window(3) - 1u} 0 {window(3) - 1u + 2n} {q3/25u} {window(3) + 26u} {q3/25u} {window(3) + 26u + 2n} 0
+ {window(4) - 1u} 0 {window(4) - 1u + 2n} {q4/25u} {window(4) + 26u} {q4/25u} {window(4) + 26u + 2n} 0
+ {window(5) - 1u} 0 {window(5) - 1u + 2n} {q5/25u} {window(5) + 26u} {q5/25u} {window(5) + 26u + 2n} 0
+ {window(6) - 1u} 0 {window(6) - 1u + 2n} {q6/25u} {window(6) + 26u} {q6/25u} {window(6) + 26u + 2n} 0
+ {window(7) - 1u} 0 {window(7) - 1u + 2n} {q7/25u} {window(7) + 26u} {q7/25u} {window(7) + 26u + 2n} 0
+ {window(8) - 1u} 0 {window(8) - 1u + 2n} {q8/25u} {window(8) + 26u} {q8/25u} {window(8) + 26u + 2n} 0)

* Late pulse, 1.5 us long from cycle 100.5
ilate in 0 pwl(0 0 {late(9)} 0 {late(9) + 2n} {q9/1.5u} {late(9) + 1.5u} {q9/1.5u} {late(9) + 1.5u + 2n} 0)

.save v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)

.control
compose charges values 0.1 0.3 0.6 0.95 1.35 2.4 4.8 9.0 1.22 1.2
compose ranges values 0 1 2 3 4 5 6 7 4 3
compose ovrs values 0 0 0 0 0 0 0 0 0 1
compose clips values 0 0 0 0 0 0 0 0 0 0
let nframes = 10
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 9*tframe + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic
.endc
.include $ROOT/benches/frames_record.inc
.end
