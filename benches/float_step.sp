Integrator float step: charge that the units' float edge puts on the summing node, fed from the bias cell

.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/level_up.spice

.param tclk = 250n
.param qtest = 0.162p
* Cycle 5 of the frame at t = 0
.param thold = {tclk}
.param trelease = {2*tclk}
.param tfloat = {4*tclk}
.param ttest = {tfloat + 1.25u}

* Supplies, with the sequencer's controls through the channel's level shifters
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vcmi_source vcmi_src 0 0.6
rcmi vcmi_src vcmi 25k
cw_vcmi vcmi 0 30f

* Sequence of one frame: V_CMI hold at cycle 6, reset release at cycle 7, float at cycle 9
vreset reset_bench 0 pwl(0 {dvdd} {trelease} {dvdd} {trelease + 1n} 0)
vtrack track_bench 0 pwl(0 {dvdd} {thold} {dvdd} {thold + 1n} 0)
vfloat float_bench 0 pwl(0 0 {tfloat} 0 {tfloat + 1n} {dvdd})
rreset reset_bench reset 1k
rtrack track_bench track 1k
rfloat float_bench float 1k
xlu_reset dvdd 0 avdd 0 reset sw_reset sw_reset_b level_up
xlu_track dvdd 0 avdd 0 track sw_track sw_track_b level_up
xlu_float dvdd 0 avdd 0 float sw_float sw_float_b level_up

* Integrator with its own bias cell; the other bias outputs into diodes like their blocks'
xbias avdd 0 ibias ib_pga ib_sh ib_c0 ib_c1 ib_c2 ib_c3 bias
xd_pga ib_pga ib_pga 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_sh ib_sh ib_sh 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c0 ib_c0 ib_c0 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c1 ib_c1 ib_c1 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c2 ib_c2 ib_c2 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c3 ib_c3 ib_c3 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xdut avdd 0 ibias vcmi in out sw_reset sw_reset_b sw_track sw_track_b sw_float integrator

* Photodiode and the PGA's coupling capacitor as the load
* The test charge of gain 64, 1.25 us after the float edge, calibrates the output step. The loop at gain 8 with
* 25 pF on the summing node settles with a time constant of about 160 ns, so each level is read at least 1.1 us
* after its edge.
cpd in 0 25p
cw_in in 0 100f
ipd in 0 pwl(0 0 {ttest} 0 {ttest + 10n} {qtest/240n} {ttest + 240n} {qtest/240n} {ttest + 250n} 0)
cload out 0 4p
vqtest qtest_param 0 {qtest*1e15}

.save v(out) v(qtest_param)
.tran 5n {ttest + 1.35u}
.control
run
* read times for tfloat = 1 us and ttest = 2.25 us
meas tran drift_start find v(out) at=0.85u
meas tran before find v(out) at=0.98u
meas tran settled find v(out) at=2.2u
meas tran charged find v(out) at=3.6u
let float_step = settled - before
let drift = before - drift_start
let test_step = charged - settled
* Gain 8 on one 1.5 pF unit gives about 108 mV for the test charge; far from it, the sequence did not run.
let ok = 1
if test_step < 0.05
  let ok = 0
end
if test_step > 0.2
  let ok = 0
end
if ok = 0
  echo "float_step: the test charge moved OUT by $&test_step V, not about 0.108 V"
else
  let error_fc = v(qtest_param)[0] * float_step / test_step
  let error_abs_fc = abs(error_fc)
  let float_step_mv = 1e3 * float_step
  let drift_mv = 1e3 * drift
  let test_step_mv = 1e3 * test_step
  echo "float_error_fc = $&error_fc"
  echo "float_error_abs_fc = $&error_abs_fc"
  echo "float_step_mv = $&float_step_mv"
  echo "drift_before_mv = $&drift_mv"
  echo "test_step_mv = $&test_step_mv"
end
.endc
.end
