Kobalt-span first frame: the same auto-ranged charge in the first frame after power-up and in the next one
* Every single-frame bench reads the first frame after power-up. Here frame 0 is that frame and frame 1 the same
* charge once the hold capacitors, the S/H and the photodiode have run through a frame. Not part of CI.

.include $ROOT/benches/channel.inc
.param charge_pc = 0.162
.param tfirst = 4u
.param tframe = {122*tclk}
.func window(i) {tfirst + i*tframe + 8*tclk}
.param iq = {charge_pc*1p/25u}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0

ipd in 0 pwl(0 0
+ {window(0) - 1u} 0 {window(0) - 1u + 2n} {iq} {window(0) + 26u} {iq} {window(0) + 26u + 2n} 0
+ {window(1) - 1u} 0 {window(1) - 1u + 2n} {iq} {window(1) + 26u} {iq} {window(1) + 26u + 2n} 0)

* Charge, carried into the frame records
vq q_param 0 {charge_pc}

.save v(q_param) v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)
.save v(xchannel.int_out) v(xchannel.pga_out)

.control
let nframes = 2
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + tframe + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic
let qv = v(q_param)[0]
compose charges values $&qv $&qv
* The expected range is not used: the figures compare the two frames' ranges with each other.
compose ranges values 0 0
compose ovrs values 0 0
compose clips values 0 0
.endc
.include $ROOT/benches/frames_record.inc
.end
