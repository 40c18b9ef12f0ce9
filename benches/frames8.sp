Kobalt-span frames8: one charge in each of the eight ranges and the late-decision cases, whole circuit at tt
* Frames 0 to 7 hold a charge in the middle of each range. Frame 8 crosses V_RC just before the decision
* deadline at cycle 99 and must switch to range 4. Frame 9 is steady light that crosses V_RC after cycle 99,
* which must raise OVR with a sound range-3 output. Frames 10 and 11 are pulses inside cycles 100 to 107:
* 1.2 pC must raise OVR with a sound range-3 output, and 2.0 pC must raise OVR with the output past 0.9 FS.

.include $ROOT/benches/channel.inc
.param tfirst = 1u
.param tframe = {122*tclk}
.param q0 = 0.1p q1 = 0.3p q2 = 0.6p q3 = 0.95p q4 = 1.35p q5 = 2.4p q6 = 4.8p q7 = 9.0p
.param q8 = 1.19p q9 = 1.15p q10 = 1.2p q11 = 2.0p
.func window(i) {tfirst + i*tframe + 8*tclk}
.func late(i) {tfirst + i*tframe + 100.5*tclk}

vstart start_bench 0 pulse(0 {dvdd} {tfirst - 100n} 1n 1n {tclk - 2n} {tframe})
rstart start_bench start 1k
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
+ {window(8) - 1u} 0 {window(8) - 1u + 2n} {q8/25u} {window(8) + 26u} {q8/25u} {window(8) + 26u + 2n} 0
+ {window(9) - 1u} 0 {window(9) - 1u + 2n} {q9/25u} {window(9) + 26u} {q9/25u} {window(9) + 26u + 2n} 0)

* Late pulses, 1.5 us long from cycle 100.5
ilate in 0 pwl(0 0
+ {late(10)} 0 {late(10) + 2n} {q10/1.5u} {late(10) + 1.5u} {q10/1.5u} {late(10) + 1.5u + 2n} 0
+ {late(11)} 0 {late(11) + 2n} {q11/1.5u} {late(11) + 1.5u} {q11/1.5u} {late(11) + 1.5u + 2n} 0)

.save v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)

.control
compose charges values 0.1 0.3 0.6 0.95 1.35 2.4 4.8 9.0 1.19 1.15 1.2 2.0
compose ranges values 0 1 2 3 4 5 6 7 4 3 3 3
compose ovrs values 0 0 0 0 0 0 0 0 0 1 1 1
compose clips values 0 0 0 0 0 0 0 0 0 0 0 1
let nframes = 12
let tclk = 250n
let tframe = 122*tclk
let tfirst = 1u
let tend = tfirst + 11*tframe + 119*tclk + 1.2u
tran 1n $&tend 0 5n
.endc
.include $ROOT/benches/frames_record.inc
.end
