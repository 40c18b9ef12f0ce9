Kobalt-span demo: one auto-ranged frame at a charge q in pC, whole circuit

.include $ROOT/benches/channel.inc
.param q = 2.592
.param tfirst = 4u
.param tframe = {122*tclk}
.param window = {tfirst + 8*tclk}

vforce force 0 0
vfrange2 frange2 0 0
vfrange1 frange1 0 0
vfrange0 frange0 0 0
ipd in 0 pwl(0 0 {window - 1u} 0 {window - 1u + 2n} {q*1p/25u} {window + 26u} {q*1p/25u} {window + 26u + 2n} 0)

* Charge, carried into the frame record
vq q_param 0 {q}

.save v(q_param) v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)
.save v(xchannel.int_out) v(xchannel.pga_out)
.save v(clk) v(xchannel.clk_a_b) v(xchannel.sw_cc_b) v(xchannel.sw_int_reset_b) v(xchannel.clk_flash)
.save v(flash2) v(flash1) v(flash0)

.control
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic
wrdata frame_waves.txt v(xchannel.int_out) v(xchannel.pga_out) v(out) v(sar)
wrdata flash_clock_waves.txt v(clk) v(xchannel.clk_a_b) v(xchannel.sw_cc_b) v(xchannel.sw_int_reset_b)
+ v(xchannel.clk_flash) v(flash2) v(flash1) v(flash0)
* A vector needs two values, so the one frame's entries are given twice.
let nframes = 1
let qv = v(q_param)[0]
compose charges values $&qv $&qv
compose ranges values 0 0
compose ovrs values 0 0
compose clips values 0 0
.endc
.include $ROOT/benches/frames_record.inc
.end
