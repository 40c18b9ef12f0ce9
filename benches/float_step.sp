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
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(out) v(qtest_param)
.endc
.end
