* Whole-channel harness: supplies, reference, clock, sequencer in d_cosim, the analog channel and the SAR input.
* The including deck sets tframe, tfirst and the frame count, and drives FORCE, FRANGE and IN.

.param tclk = 250n

* Looser charge and current tolerances than the block benches' halve the time points of a frame. One demo frame
* of 2.592 pC, run on the first-cut cells before the later float, read 1.14905 V at tt against 1.14906 V with
* reltol 1e-4 and the default abstol and chgtol.
* The decks keep the largest time step at 5 ns, which stopped fewer runs at clock events than 10 ns or more.
.options reltol=1e-3 abstol=1e-10 chgtol=1e-13
* XSPICE limits each step of a bridge's analog input between Newton iterations to 25 % or 0.1 V and counts it as
* non-convergence. The bridges only sense their inputs, so the limit is set out of reach. With it, frames8 frame 7
* at tt no longer stopped at 14.25 us; the cause of such stops is a failed Newton attempt at a latch's flip that
* leaves NaN behind (doc/failures.md), which this setting does not remove.
.options convstep=1000 convabsstep=1000
.include $ROOT/spice/kobalt_span_analog.spice

* Supplies and reference, ramped up in 200 ns
* The run starts from all nodes at 0 V (tran uic), because the whole circuit has no reliable operating point.
* One mismatch draw stopped with "timestep too small" at 37.6 ns in a 100 ns ramp, and got past a 200 ns one.
vavdd avdd_source 0 pwl(0 0 200n {vdd})
* A deck may pull AVDD down by the voltage it puts on avdd_droop, which otherwise rests at 0 V.
eavdd_droop avdd_source avdd avdd_droop 0 1
ravdd_droop avdd_droop 0 1k
vdvdd dvdd 0 pwl(0 0 200n {dvdd})
vref_source vref_bench 0 pwl(0 0 200n 2.0)
rref vref_bench vref 50

* Clock, 4 MHz, started once the supplies are up
* The sequencer is clocked by a digital oscillator, 1 ns after the bench's pulse source reaches the CLK pin,
* so that no analog edge starts on a clock event. The transient stopped with "timestep too small" within
* 70 ps of such events, because the sequencer in d_cosim cannot step back in time.
vclk_control clk_control 0 0
aclk_free clk_control d_clk_free clock_oscillator
.model clock_oscillator d_osc cntl_array=[-1 1] freq_array=[{1/tclk} {1/tclk}] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n
vclk_enable clk_enable 0 pwl(0 0 {5.5*tclk} 0 {5.5*tclk + 1n} 1)
aclk_enable [clk_enable] [d_clk_enable] enable_bridge
.model enable_bridge adc_bridge in_low=0.5 in_high=0.5
aclk_gate [d_clk_free d_clk_enable] d_clk clock_gate
.model clock_gate d_and rise_delay=10p fall_delay=10p
vclk clk_bench 0 pulse(0 {dvdd} {6*tclk} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_bench clk 100

* Reset, released once the supplies are up
vrst rst_n_bench 0 pwl(0 0 1.5u 0 1.502u {dvdd})
rrst rst_n_bench rst_n 1k

* START, one cycle long, seen on the rising edge at tfirst and then once a frame period
vstart start_bench 0 pulse(0 {dvdd} {tfirst - 100n} 1n 1n {tclk - 2n} {tframe})
rstart start_bench start 1k

* Corner's MIM density, carried into the frame records
vcmim cmim_param 0 {cmim}

* Photodiode
cpd in 0 25p

* Sequencer
* The input bridges keep XSPICE's 1 ns delay: with 50 ps the transient stopped at clock edges with
* "timestep too small". The output bridges' 200 ps edges are those of standard cells.
alogic_in [rst_n start force frange2 frange1 frange0 range_hit flash2 flash1 flash0]
+ [d_rst_n d_start d_force d_frange2 d_frange1 d_frange0 d_range_hit d_flash2 d_flash1 d_flash0] logic_in
.model logic_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1n fall_delay=1n
asequencer [d_clk d_rst_n d_start d_force d_frange2 d_frange1 d_frange0 d_range_hit d_flash2 d_flash1 d_flash0]
+ [d_int_reset d_cmi_track d_int_float d_pga_reset d_cc_connect d_uo3 d_uo2 d_uo1 d_uo0 d_ur3 d_ur2 d_ur1 d_ur0
+ d_sh_track d_range2 d_range1 d_range0 d_valid d_ovr d_led] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"]
alogic_out [d_int_reset d_cmi_track d_int_float d_pga_reset d_cc_connect d_uo3 d_uo2 d_uo1 d_uo0 d_ur3 d_ur2 d_ur1 d_ur0
+ d_sh_track d_range2 d_range1 d_range0 d_valid d_ovr d_led]
+ [g_int_reset g_cmi_track g_int_float g_pga_reset g_cc_connect g_uo3 g_uo2 g_uo1 g_uo0 g_ur3 g_ur2 g_ur1 g_ur0
+ g_sh_track range2 range1 range0 valid ovr led] logic_out
* The sequencer's outputs are unknown until the first clock edge in reset, so they are driven low until then.
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=200p t_fall=200p

* Standard-cell output resistance into the level shifters
rg_int_reset g_int_reset int_reset 1k
rg_cmi_track g_cmi_track cmi_track 1k
rg_int_float g_int_float int_float 1k
rg_pga_reset g_pga_reset pga_reset 1k
rg_cc_connect g_cc_connect cc_connect 1k
rg_uo3 g_uo3 uo3 1k
rg_uo2 g_uo2 uo2 1k
rg_uo1 g_uo1 uo1 1k
rg_uo0 g_uo0 uo0 1k
rg_ur3 g_ur3 ur3 1k
rg_ur2 g_ur2 ur2 1k
rg_ur1 g_ur1 ur1 1k
rg_ur0 g_ur0 ur0 1k
rg_sh_track g_sh_track sh_track 1k

* Channel
xchannel avdd 0 dvdd 0 vref in out clk int_reset cmi_track int_float pga_reset cc_connect
+ uo3 uo2 uo1 uo0 ur3 ur2 ur1 ur0 sh_track range_hit flash2 flash1 flash0 kobalt_span_analog

* SAR input: 4 pF, cleared before each acquisition and connected through 200 ohm for 1 us after VALID
* rises. Its switches are the SAR's, outside the IP, and are timed from the frame period.
csar sar 0 4p
ssar_connect out sar sar_connect 0 sar_switch
ssar_clear sar 0 sar_clear 0 sar_switch
.model sar_switch sw vt=0.5 vh=0.1 ron=200 roff=1e12
vsar_connect sar_connect 0 pulse(0 1 {tfirst + 119*tclk + 10n} 1n 1n {1u - 12n} {tframe})
vsar_clear sar_clear 0 pulse(0 1 {tfirst + 100*tclk} 1n 1n {8*tclk} {tframe})
