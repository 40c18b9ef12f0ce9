Kobalt-span swing: forced range 7 at 0, 3 and 12 pC, whole circuit
* The gain at 12 pC against the gain at 3 pC shows whether 12 pC stays in the linear swing. The same figure is
* also printed at the integrator output and the PGA output.

.include $ROOT/benches/channel.inc
.param tfirst = 4u
.param tframe = {122*tclk}
.param q0 = 0 q1 = 3p q2 = 12p
.func window(i) {tfirst + i*tframe + 8*tclk}

vforce force 0 {dvdd}
vfrange2 frange2 0 {dvdd}
vfrange1 frange1 0 {dvdd}
vfrange0 frange0 0 {dvdd}

ipd in 0 pwl(0 0
+ {window(0) - 1u} 0 {window(0) - 1u + 2n} {q0/25u} {window(0) + 26u} {q0/25u} {window(0) + 26u + 2n} 0
+ {window(1) - 1u} 0 {window(1) - 1u + 2n} {q1/25u} {window(1) + 26u} {q1/25u} {window(1) + 26u + 2n} 0
+ {window(2) - 1u} 0 {window(2) - 1u + 2n} {q2/25u} {window(2) + 26u} {q2/25u} {window(2) + 26u + 2n} 0)

.save v(cmim_param) v(dvdd) v(out) v(sar) v(vref) v(range2) v(range1) v(range0) v(valid) v(ovr)
.save v(xchannel.int_out) v(xchannel.pga_out)

.control
compose charges values 0 3 12
compose ranges values 7 7 7
compose ovrs values 0 0 0
compose clips values 0 0 0
let nframes = 3
let tclk = 250n
let tframe = 122*tclk
let tfirst = 4u
let tend = tfirst + 2*tframe + 119*tclk + 1.2u
tran 1n $&tend 0 5n uic

* Stage records: the integrator output at both CDS instants and the PGA output before the units leave it
* and before the S/H holds. Each is read 20 ns before its clock edge, once the comparators' kickback has
* settled; the photocurrent of those 20 ns is common to both CDS samples.
echo "frame,q_pc,int_start_v,int_end_v,pga_acquired_v,pga_amplified_v" > stages.csv
let i = 0
while i < nframes
  let t0 = tfirst + i*tframe - 20n
  let t_start = t0 + 8*tclk
  let t_end = t0 + 108*tclk
  let t_acquired = t0 + 110*tclk
  let t_amplified = t0 + 119*tclk
  meas tran int_start_v find v(xchannel.int_out) at=$&t_start
  meas tran int_end_v find v(xchannel.int_out) at=$&t_end
  meas tran pga_acquired_v find v(xchannel.pga_out) at=$&t_acquired
  meas tran pga_amplified_v find v(xchannel.pga_out) at=$&t_amplified
  let q = charges[i]
  echo "$&i,$&q,$&int_start_v,$&int_end_v,$&pga_acquired_v,$&pga_amplified_v" >> stages.csv
  let i = i + 1
end
.endc
.include $ROOT/benches/frames_record.inc
.end
