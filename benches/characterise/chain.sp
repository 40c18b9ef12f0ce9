* Integrator, PGA and S/H with the SAR load over shortened frames in one run
* scripts/characterise.tcl includes this after the corner's header and netlist, and adds the light and the
* controls of each frame as logic levels (the sources named *_logic).

.param tclk = 250n
* The supplies start at 0 V (tran uic), since the blocks together have no reliable operating point; the first
* frame starts once the bias has settled, and a frame starts in cycle 3. The window is 10 cycles, long enough for
* the gain-8 loop to take up a pulse that ends 1.875 us before the second sample, and for a reconnect at cycle 9
* to settle.
.param tpower = 4.75u
.param tsample = {5*tclk}
.param window = {10*tclk}
.param tcc = {tsample + window}
.param thold = {tcc + 11*tclk}
.param tframe = {thold + 1u}

* The relative tolerance comes with each way of starting the run (scripts/characterise.tcl).
.options abstol=1e-10 chgtol=1e-13

* Supplies ramped up in 200 ns, and the reference after them or with them
* Runs stop with "timestep too small" at node vref in the supply ramp or where the controls take their reset
* state, at some corners and supplies for each way of powering up, so scripts/characterise.tcl retries a run that
* stops in the power-up with the next of its power-ups (vref_rise_start, vref_rise_end, controls_at_start and
* enable_ramp).
vavdd avdd 0 pwl(0 0 200n {vdd})
vdvdd dvdd 0 pwl(0 0 200n {dvdd})
vref_source vref_bench 0 pwl(0 0 {vref_rise_start} 0 {vref_rise_end} 2.0)
rref vref_bench vref 50
xladder vref 0 vcmi vcms vrc t1 t2 t3 ladder

* Bias cell; the comparator outputs go into diodes like the comparators' own
xbias avdd 0 ib_int ib_pga ib_sh ib_c0 ib_c1 ib_c2 ib_c3 bias
xd_c0 ib_c0 ib_c0 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c1 ib_c1 ib_c1 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c2 ib_c2 ib_c2 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c3 ib_c3 ib_c3 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1

* Sequencer controls
* The shifted controls stay low until 2 us, as the sequencer's outputs stay low in the channel until its first
* clock edge in reset, or follow DVDD from the start. Each level follows its supply, so that no input rises above
* it during the power-up.
venable enable 0 pwl(0 {controls_at_start} 2u {controls_at_start} {2u + enable_ramp} 1)

* Controls through the channel's level shifters, each PGA unit with its own pair as in the channel. The float
* against the PGA's release (about 3 ns) sets the weight of the first half cycle of cycle 8, and the shifters'
* sharp and skewed edges at Cc, the units and the S/H set the charge that these switches inject.
bfloat float_bench 0 v = v(dvdd)*v(float_logic)*v(enable)
bpga_reset pga_reset_bench 0 v = v(dvdd)*v(pga_reset_logic)*v(enable)
bcc cc_bench 0 v = v(dvdd)*v(cc_logic)*v(enable)
bsh sh_bench 0 v = v(dvdd)*v(sh_logic)*v(enable)
bu0_out u0_out_bench 0 v = v(dvdd)*v(u0_out_logic)*v(enable)
bu0_ref u0_ref_bench 0 v = v(dvdd)*v(u0_ref_logic)*v(enable)
bu1_out u1_out_bench 0 v = v(dvdd)*v(u1_out_logic)*v(enable)
bu1_ref u1_ref_bench 0 v = v(dvdd)*v(u1_ref_logic)*v(enable)
bu2_out u2_out_bench 0 v = v(dvdd)*v(u2_out_logic)*v(enable)
bu2_ref u2_ref_bench 0 v = v(dvdd)*v(u2_ref_logic)*v(enable)
bu3_out u3_out_bench 0 v = v(dvdd)*v(u3_out_logic)*v(enable)
bu3_ref u3_ref_bench 0 v = v(dvdd)*v(u3_ref_logic)*v(enable)
rfloat float_bench float 1k
rpga_reset pga_reset_bench pga_reset 1k
rcc cc_bench cc 1k
rsh sh_bench sh 1k
ru0_out u0_out_bench u0_out 1k
ru0_ref u0_ref_bench u0_ref 1k
ru1_out u1_out_bench u1_out 1k
ru1_ref u1_ref_bench u1_ref 1k
ru2_out u2_out_bench u2_out 1k
ru2_ref u2_ref_bench u2_ref 1k
ru3_out u3_out_bench u3_out 1k
ru3_ref u3_ref_bench u3_ref 1k
xlu_float dvdd 0 avdd 0 float sw_float sw_float_b level_up
xlu_pga_reset dvdd 0 avdd 0 pga_reset sw_pga_reset sw_pga_reset_b level_up
xlu_cc dvdd 0 avdd 0 cc sw_cc sw_cc_b level_up
xlu_sh dvdd 0 avdd 0 sh sw_sh sw_sh_b level_up
xlu_u0_out dvdd 0 avdd 0 u0_out sw_u0_out sw_u0_out_b level_up
xlu_u0_ref dvdd 0 avdd 0 u0_ref sw_u0_ref sw_u0_ref_b level_up
xlu_u1_out dvdd 0 avdd 0 u1_out sw_u1_out sw_u1_out_b level_up
xlu_u1_ref dvdd 0 avdd 0 u1_ref sw_u1_ref sw_u1_ref_b level_up
xlu_u2_out dvdd 0 avdd 0 u2_out sw_u2_out sw_u2_out_b level_up
xlu_u2_ref dvdd 0 avdd 0 u2_ref sw_u2_ref sw_u2_ref_b level_up
xlu_u3_out dvdd 0 avdd 0 u3_out sw_u3_out sw_u3_out_b level_up
xlu_u3_ref dvdd 0 avdd 0 u3_ref sw_u3_ref sw_u3_ref_b level_up

* Integrator reset and track at AVDD levels through 1 kohm, since their edges come before the first sample
* They hold the integrator in reset from the start. Driven like this but held low until 2 us, the run stopped with
* "timestep too small" at node vref in the supply ramp at fast (0.34 us) and just after 2 us at tt.
.subckt switch_drive logic avdd sw sw_b
bdrive drive 0 v = v(avdd)*v(logic)
bdrive_b drive_b 0 v = v(avdd)*(1 - v(logic))
rdrive drive sw 1k
rdrive_b drive_b sw_b 1k
.ends
xd_track track_logic avdd sw_track sw_track_b switch_drive
xd_reset reset_logic avdd sw_reset sw_reset_b switch_drive

* Signal path with the channel's wire loads
xint avdd 0 ib_int vcmi in int_out sw_reset sw_reset_b sw_track sw_track_b sw_float integrator
xpga avdd 0 ib_pga vref int_out pga_out sw_pga_reset sw_pga_reset_b sw_cc sw_cc_b
+ sw_u0_out sw_u0_out_b sw_u1_out sw_u1_out_b sw_u2_out sw_u2_out_b sw_u3_out sw_u3_out_b
+ sw_u0_ref sw_u0_ref_b sw_u1_ref sw_u1_ref_b sw_u2_ref sw_u2_ref_b sw_u3_ref sw_u3_ref_b pga
xsh avdd 0 ib_sh vcms pga_out out sw_sh sw_sh_b sh_buffer
cw_in in 0 100f
cw_int_out int_out 0 60f
cw_pga_out pga_out 0 80f
cw_out out 0 50f
cw_vref vref 0 100f
cw_vcmi vcmi 0 30f
cw_vcms vcms 0 30f
cw_vrc vrc 0 30f
cw_t1 t1 0 30f
cw_t2 t2 0 30f
cw_t3 t3 0 30f

* SAR input, cleared until the window ends and connected through 200 ohm for 1 us after the hold
csar sar 0 4p
ssar_connect out sar sar_connect 0 sar_switch
ssar_clear sar 0 sar_clear 0 sar_switch
.model sar_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12
vsar_connect sar_connect 0 pulse(0 1 {tpower + thold + 10n} 1n 1n {1u - 12n} {tframe})
vsar_clear sar_clear 0 pulse(0 1 {tpower} 1n 1n {tcc - 2n} {tframe})

* Photodiode; its light comes from scripts/characterise.tcl
cpd in 0 25p

.save v(int_out) v(pga_out) v(out) v(sar) v(vref) v(vcmi) v(vrc) v(t1) v(t2) v(t3) v(sw_cc) v(xpga.release)
