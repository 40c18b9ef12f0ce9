* Kobalt-span analog channel: leaf cells, level shifters and estimated wiring

.subckt kobalt_span_analog AVDD AVSS DVDD DVSS VREF IN OUT CLK
+ INT_RESET CMI_TRACK INT_FLOAT PGA_RESET CC_CONNECT
+ UNIT_OUT3 UNIT_OUT2 UNIT_OUT1 UNIT_OUT0 UNIT_REF3 UNIT_REF2 UNIT_REF1 UNIT_REF0 SH_TRACK
+ RANGE_HIT FLASH2 FLASH1 FLASH0

* Bias and references
xbias AVDD AVSS ib_int ib_pga ib_sh ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 bias
xladder VREF AVSS vcmi vcms vrc t1 t2 t3 ladder

* VREF is decoupled inside the PGA cell, where the amplify charge is drawn.

* Level shifters into the analog domain
xlu_clk DVDD DVSS AVDD AVSS CLK clk_a clk_a_b level_up
xlu_int_reset DVDD DVSS AVDD AVSS INT_RESET sw_int_reset sw_int_reset_b level_up
xlu_cmi_track DVDD DVSS AVDD AVSS CMI_TRACK sw_cmi_track sw_cmi_track_b level_up
xlu_int_float DVDD DVSS AVDD AVSS INT_FLOAT sw_int_float sw_int_float_b level_up
xlu_pga_reset DVDD DVSS AVDD AVSS PGA_RESET sw_pga_reset sw_pga_reset_b level_up
xlu_cc DVDD DVSS AVDD AVSS CC_CONNECT sw_cc sw_cc_b level_up
xlu_out0 DVDD DVSS AVDD AVSS UNIT_OUT0 sw_u0_out sw_u0_out_b level_up
xlu_out1 DVDD DVSS AVDD AVSS UNIT_OUT1 sw_u1_out sw_u1_out_b level_up
xlu_out2 DVDD DVSS AVDD AVSS UNIT_OUT2 sw_u2_out sw_u2_out_b level_up
xlu_out3 DVDD DVSS AVDD AVSS UNIT_OUT3 sw_u3_out sw_u3_out_b level_up
xlu_ref0 DVDD DVSS AVDD AVSS UNIT_REF0 sw_u0_ref sw_u0_ref_b level_up
xlu_ref1 DVDD DVSS AVDD AVSS UNIT_REF1 sw_u1_ref sw_u1_ref_b level_up
xlu_ref2 DVDD DVSS AVDD AVSS UNIT_REF2 sw_u2_ref sw_u2_ref_b level_up
xlu_ref3 DVDD DVSS AVDD AVSS UNIT_REF3 sw_u3_ref sw_u3_ref_b level_up
xlu_sh_track DVDD DVSS AVDD AVSS SH_TRACK sw_sh_track sw_sh_track_b level_up

* Signal path
xintegrator AVDD AVSS ib_int vcmi IN int_out sw_int_reset sw_int_reset_b sw_cmi_track sw_cmi_track_b sw_int_float
+ integrator
xpga AVDD AVSS ib_pga VREF int_out pga_out sw_pga_reset sw_pga_reset_b sw_cc sw_cc_b
+ sw_u0_out sw_u0_out_b sw_u1_out sw_u1_out_b sw_u2_out sw_u2_out_b sw_u3_out sw_u3_out_b
+ sw_u0_ref sw_u0_ref_b sw_u1_ref sw_u1_ref_b sw_u2_ref sw_u2_ref_b sw_u3_ref sw_u3_ref_b pga
xsh AVDD AVSS ib_sh vcms pga_out OUT sw_sh_track sw_sh_track_b sh_buffer

* Range comparator and flash
* The comparators decide on the falling edge of CLK, so the sequencer takes each decision half a cycle later.
xcmp_range AVDD AVSS ib_cmp0 int_out vrc clk_a_b hit hit_b comparator
* The flash latches only on the falling edge in cycle 108, the one cycle with Cc open and the integrator reset
* off. Its clock is gated from the shifted controls, since a shifter of its own costs more than it saves.
xflash_clock AVDD AVSS clk_a_b sw_cc_b sw_int_reset_b clk_flash clock_gate
xcmp_t1 AVDD AVSS ib_cmp1 t1 pga_out clk_flash flash0_a flash0_a_b comparator
xcmp_t2 AVDD AVSS ib_cmp2 t2 pga_out clk_flash flash1_a flash1_a_b comparator
xcmp_t3 AVDD AVSS ib_cmp3 t3 pga_out clk_flash flash2_a flash2_a_b comparator

* Decisions back to the logic domain
xld_hit AVDD AVSS DVDD DVSS hit_b RANGE_HIT level_down
xld_flash0 AVDD AVSS DVDD DVSS flash0_a_b FLASH0 level_down
xld_flash1 AVDD AVSS DVDD DVSS flash1_a_b FLASH1 level_down
xld_flash2 AVDD AVSS DVDD DVSS flash2_a_b FLASH2 level_down

* Wire load estimate between blocks
cw_in IN AVSS 100f
cw_int_out int_out AVSS 60f
cw_pga_out pga_out AVSS 80f
cw_out OUT AVSS 50f
cw_vref VREF AVSS 100f
cw_vcmi vcmi AVSS 30f
cw_vcms vcms AVSS 30f
cw_vrc vrc AVSS 30f
cw_t1 t1 AVSS 30f
cw_t2 t2 AVSS 30f
cw_t3 t3 AVSS 30f
cw_clk clk_a_b AVSS 60f
cw_clk_flash clk_flash AVSS 40f
cw_hit hit_b AVSS 20f
cw_flash0 flash0_a_b AVSS 20f
cw_flash1 flash1_a_b AVSS 20f
cw_flash2 flash2_a_b AVSS 20f
cw_range_hit RANGE_HIT DVSS 20f
cw_flash0_out FLASH0 DVSS 20f
cw_flash1_out FLASH1 DVSS 20f
cw_flash2_out FLASH2 DVSS 20f
.ends kobalt_span_analog
