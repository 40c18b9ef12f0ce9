* Integrator, PGA and S/H with the SAR load over shortened frames, one PGA code a run (.param code)
* scripts/characterise.tcl includes this after the corner's header and netlist, sets code, float_on and reconnect,
* and adds the light of each frame.

.param tclk = 250n
* The supplies start at 0 V (tran uic), since the blocks together have no reliable operating point; the first
* frame starts once the bias has settled, and a frame starts in cycle 3. The window is 10 cycles, long enough for
* the gain-8 loop to take up a pulse that ends 1.875 us before the second sample, and for a reconnect at cycle 9
* to settle.
.param tpower = 4.75u
.param tsample = {5*tclk}
.param window = {10*tclk}
.param tcc = {tsample + window}
.param treset = {tcc + tclk}
.param tleave = {tcc + 2*tclk}
.param tref = {tcc + 3*tclk}
.param thold = {tref + 8*tclk}
.param tframe = {thold + 1u}

.options reltol=1e-3 abstol=1e-10 chgtol=1e-13

* Supplies, reference and ladder, ramped up in 500 ns
* The run at PGA code 0 stopped with "timestep too small" at 0.71 us, at node vref, with the channel's 200 ns ramp.
vavdd avdd 0 pwl(0 0 500n {vdd})
vdvdd dvdd 0 pwl(0 0 500n {dvdd})
vref_source vref_bench 0 pwl(0 0 500n 2.0)
rref vref_bench vref 50
xladder vref 0 vcmi vcms vrc t1 t2 t3 ladder

* Bias cell; the comparator outputs go into diodes like the comparators' own
xbias avdd 0 ib_int ib_pga ib_sh ib_c0 ib_c1 ib_c2 ib_c3 bias
xd_c0 ib_c0 ib_c0 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c1 ib_c1 ib_c1 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c2 ib_c2 ib_c2 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
xd_c3 ib_c3 ib_c3 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1

* Sequencer controls through the channel's level shifters, repeated every frame
* Each logic level follows DVDD, so that no input rises above its shifter's supply during the power-up.
* The kept PGA units share one pair of shifters and the switched-out units another.
vtrack track_logic 0 pulse(1 0 {tpower + 3*tclk} 1n 1n {thold - 3*tclk - 1n} {tframe})
vreset reset_logic 0 pulse(1 0 {tpower + 4*tclk} 1n 1n {treset - 4*tclk - 1n} {tframe})
vfloat float_logic 0 pulse(0 {float_on} {tpower + tsample} 1n 1n
+ {reconnect ? tclk - 1n : treset - tsample - 1n} {tframe})
vpga_reset pga_reset_logic 0 pulse(1 0 {tpower + tsample} 1n 1n {tframe - tsample - 2n} {tframe})
vcc cc_logic 0 pulse(1 0 {tpower + tcc} 1n 1n {tframe - tcc - 2n} {tframe})
vkept_out kept_out_logic 0 pulse(0 1 {tpower + tsample} 1n 1n {tframe - tsample - 2n} {tframe})
vkept_ref kept_ref_logic 0 pulse(1 0 {tpower + tsample} 1n 1n {tframe - tsample - 2n} {tframe})
vleft_out left_out_logic 0 pulse(0 1 {tpower + tsample} 1n 1n {tleave - tsample - 1n} {tframe})
vleft_ref left_ref_logic 0 pulse(1 0 {tpower + tsample} 1n 1n {tref - tsample - 1n} {tframe})
vsh sh_logic 0 pulse(0 1 {tpower + tref} 1n 1n {thold - tref - 1n} {tframe})
btrack track_bench 0 v = v(dvdd)*v(track_logic)
breset reset_bench 0 v = v(dvdd)*v(reset_logic)
bfloat float_bench 0 v = v(dvdd)*v(float_logic)
bpga_reset pga_reset_bench 0 v = v(dvdd)*v(pga_reset_logic)
bcc cc_bench 0 v = v(dvdd)*v(cc_logic)
bkept_out kept_out_bench 0 v = v(dvdd)*v(kept_out_logic)
bkept_ref kept_ref_bench 0 v = v(dvdd)*v(kept_ref_logic)
bleft_out left_out_bench 0 v = v(dvdd)*v(left_out_logic)
bleft_ref left_ref_bench 0 v = v(dvdd)*v(left_ref_logic)
bsh sh_bench 0 v = v(dvdd)*v(sh_logic)
rtrack track_bench track 1k
rreset reset_bench reset 1k
rfloat float_bench float 1k
rpga_reset pga_reset_bench pga_reset 1k
rcc cc_bench cc 1k
rkept_out kept_out_bench kept_out 1k
rkept_ref kept_ref_bench kept_ref 1k
rleft_out left_out_bench left_out 1k
rleft_ref left_ref_bench left_ref 1k
rsh sh_bench sh 1k
xlu_track dvdd 0 avdd 0 track sw_track sw_track_b level_up
xlu_reset dvdd 0 avdd 0 reset sw_reset sw_reset_b level_up
xlu_float dvdd 0 avdd 0 float sw_float sw_float_b level_up
xlu_pga_reset dvdd 0 avdd 0 pga_reset sw_pga_reset sw_pga_reset_b level_up
xlu_cc dvdd 0 avdd 0 cc sw_cc sw_cc_b level_up
xlu_kept_out dvdd 0 avdd 0 kept_out sw_kept_out sw_kept_out_b level_up
xlu_kept_ref dvdd 0 avdd 0 kept_ref sw_kept_ref sw_kept_ref_b level_up
xlu_left_out dvdd 0 avdd 0 left_out sw_left_out sw_left_out_b level_up
xlu_left_ref dvdd 0 avdd 0 left_ref sw_left_ref sw_left_ref_b level_up
xlu_sh dvdd 0 avdd 0 sh sw_sh sw_sh_b level_up

* Signal path with the channel's wire loads
xint avdd 0 ib_int vcmi in int_out sw_reset sw_reset_b sw_track sw_track_b sw_float integrator
.if (code == 0)
xpga avdd 0 ib_pga vref int_out pga_out sw_pga_reset sw_pga_reset_b sw_cc sw_cc_b
+ sw_kept_out sw_kept_out_b sw_left_out sw_left_out_b sw_left_out sw_left_out_b sw_left_out sw_left_out_b
+ sw_kept_ref sw_kept_ref_b sw_left_ref sw_left_ref_b sw_left_ref sw_left_ref_b sw_left_ref sw_left_ref_b pga
.elseif (code == 1)
xpga avdd 0 ib_pga vref int_out pga_out sw_pga_reset sw_pga_reset_b sw_cc sw_cc_b
+ sw_kept_out sw_kept_out_b sw_kept_out sw_kept_out_b sw_left_out sw_left_out_b sw_left_out sw_left_out_b
+ sw_kept_ref sw_kept_ref_b sw_kept_ref sw_kept_ref_b sw_left_ref sw_left_ref_b sw_left_ref sw_left_ref_b pga
.elseif (code == 2)
xpga avdd 0 ib_pga vref int_out pga_out sw_pga_reset sw_pga_reset_b sw_cc sw_cc_b
+ sw_left_out sw_left_out_b sw_left_out sw_left_out_b sw_left_out sw_left_out_b sw_kept_out sw_kept_out_b
+ sw_left_ref sw_left_ref_b sw_left_ref sw_left_ref_b sw_left_ref sw_left_ref_b sw_kept_ref sw_kept_ref_b pga
.else
xpga avdd 0 ib_pga vref int_out pga_out sw_pga_reset sw_pga_reset_b sw_cc sw_cc_b
+ sw_kept_out sw_kept_out_b sw_kept_out sw_kept_out_b sw_kept_out sw_kept_out_b sw_kept_out sw_kept_out_b
+ sw_kept_ref sw_kept_ref_b sw_kept_ref sw_kept_ref_b sw_kept_ref sw_kept_ref_b sw_kept_ref sw_kept_ref_b pga
.endif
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
