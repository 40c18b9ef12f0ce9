* PGA settling at gain 8, loaded by the S/H and its SAR input
*
* Two copies of the PGA and S/H see the same frame. Copy A holds at cycle 119 and drives the SAR
* input; copy B keeps tracking and gives the settled PGA output. They are identical up to the
* instant of the error reading, 2 us after the amplify edge. Copy C gets no charge, so its S/H
* holds near VREF and recharges the SAR input over the largest step.
* Unit switch order at the reset release is made by the edges here: RST falls first, Ui_REF 3 ns
* later and Ui_OUT 6 ns later, so the summing node is isolated before any plate moves.

.param tc=250n
.param dstep=0.135

Vvdd avdd 0 {vdd}
Vvdd_pga avdd_pga 0 {vdd}
Vvdd_sh avdd_sh 0 {vdd}

* reference, one 50 ohm source per copy
Vref_a refa_src 0 2.0
Rref_a refa_src vrefa 50
Vref_b refb_src 0 2.0
Rref_b refb_src vrefb 50
Vref_c refc_src 0 2.0
Rref_c refc_src vrefc 50

* integrator output: 0.60 V in reset, ramp from cycle 7, back to 0.60 V after its reset at cycle 109
Vint int_src 0 PWL(0 0.6 {7*tc} 0.6 {108*tc} {0.6 + dstep*101/100} {109*tc} {0.6 + dstep*101/100}
+ {109*tc + 100n} 0.6)
Rint int_src in 1k
Vint_dark dark_src 0 0.6
Rint_dark dark_src in_dark 1k

* PGA controls, 2 ns edges
Vrst rst 0 PWL(0 {vdd} {8*tc} {vdd} {8*tc + 2n} 0)
Vrst_b rst_b 0 PWL(0 0 {8*tc} 0 {8*tc + 2n} {vdd})
Vcc cc 0 PWL(0 {vdd} {108*tc} {vdd} {108*tc + 2n} 0)
Vcc_b cc_b 0 PWL(0 0 {108*tc} 0 {108*tc + 2n} {vdd})
Vkeep_out keep_out 0 PWL(0 0 {8*tc + 6n} 0 {8*tc + 8n} {vdd})
Vkeep_out_b keep_out_b 0 PWL(0 {vdd} {8*tc + 6n} {vdd} {8*tc + 8n} 0)
Vkeep_ref keep_ref 0 PWL(0 {vdd} {8*tc + 3n} {vdd} {8*tc + 5n} 0)
Vkeep_ref_b keep_ref_b 0 PWL(0 0 {8*tc + 3n} 0 {8*tc + 5n} {vdd})
Vsw_out sw_out 0 PWL(0 0 {8*tc + 6n} 0 {8*tc + 8n} {vdd} {110*tc} {vdd} {110*tc + 2n} 0)
Vsw_out_b sw_out_b 0 PWL(0 {vdd} {8*tc + 6n} {vdd} {8*tc + 8n} 0 {110*tc} 0 {110*tc + 2n} {vdd})
Vsw_ref sw_ref 0 PWL(0 {vdd} {8*tc + 3n} {vdd} {8*tc + 5n} 0 {111*tc} 0 {111*tc + 2n} {vdd})
Vsw_ref_b sw_ref_b 0 PWL(0 0 {8*tc + 3n} 0 {8*tc + 5n} {vdd} {111*tc} {vdd} {111*tc + 2n} 0)

* S/H controls: copy A tracks cycles 111 to 118, copy B tracks from cycle 111 on
Vtrack_a track_a 0 PWL(0 {vdd} {tc} {vdd} {tc + 2n} 0 {111*tc} 0 {111*tc + 2n} {vdd} {119*tc} {vdd} {119*tc + 2n} 0)
Vtrack_a_b track_a_b 0 PWL(0 0 {tc} 0 {tc + 2n} {vdd} {111*tc} {vdd} {111*tc + 2n} 0 {119*tc} 0 {119*tc + 2n} {vdd})
Vtrack_b track_b 0 PWL(0 {vdd} {tc} {vdd} {tc + 2n} 0 {111*tc} 0 {111*tc + 2n} {vdd})
Vtrack_b_b track_b_b 0 PWL(0 0 {tc} 0 {tc + 2n} {vdd} {111*tc} {vdd} {111*tc + 2n} 0)

* bias cell, one output for each cell; copy A's PGA and S/H draw their own supplies, which leave out
* the 5 uA that the bias cell feeds them
Xbias avdd 0 ib_pa ib_pb ib_sa ib_sb ib_pc ib_sc ib_spare bias
Xdspare ib_spare ib_spare 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1

* VCMS ladder tap
Vcms cms_src 0 1.1
Rcms cms_src vcms 25k

* gain 8: U0 kept, U1 to U3 switched out
Xpga_a avdd_pga 0 ib_pa vrefa in pga_a rst rst_b cc cc_b keep_out keep_out_b sw_out sw_out_b sw_out sw_out_b
+ sw_out sw_out_b keep_ref keep_ref_b sw_ref sw_ref_b sw_ref sw_ref_b sw_ref sw_ref_b pga
Xpga_b avdd 0 ib_pb vrefb in pga_b rst rst_b cc cc_b keep_out keep_out_b sw_out sw_out_b sw_out sw_out_b
+ sw_out sw_out_b keep_ref keep_ref_b sw_ref sw_ref_b sw_ref sw_ref_b sw_ref sw_ref_b pga
Xpga_c avdd 0 ib_pc vrefc in_dark pga_c rst rst_b cc cc_b keep_out keep_out_b sw_out sw_out_b sw_out sw_out_b
+ sw_out sw_out_b keep_ref keep_ref_b sw_ref sw_ref_b sw_ref sw_ref_b sw_ref sw_ref_b pga

* loads: S/H input and three comparator inputs
Xsh_a avdd_sh 0 ib_sa vcms pga_a sh_a track_a track_a_b sh_buffer
Xsh_b avdd 0 ib_sb vcms pga_b sh_b track_b track_b_b sh_buffer
Ccomp_a pga_a 0 60f
Ccomp_b pga_b 0 60f
Xsh_c avdd 0 ib_sc vcms pga_c sh_c track_a track_a_b sh_buffer
Ccomp_c pga_c 0 60f

* SAR input: 4 pF, discharged before the acquisition, on OUT through 200 ohm for 1 us from cycle 119
Vsar_conn sar_conn 0 PWL(0 0 {119*tc} 0 {119*tc + 2n} {vdd} {123*tc} {vdd} {123*tc + 2n} 0)
Vsar_clr sar_clr 0 PWL(0 {vdd} {118*tc} {vdd} {118*tc + 2n} 0)
Ssar_conn sh_a sar sar_conn 0 sar_switch
Ssar_clr sar 0 sar_clr 0 sar_clear
Csar sar 0 4p
Ssar_conn_c sh_c sar_c sar_conn 0 sar_switch
Ssar_clr_c sar_c 0 sar_clr 0 sar_clear
Csar_c sar_c 0 4p
.model sar_switch sw vt={vdd/2} vh=0 ron=200 roff=1e12
.model sar_clear sw vt={vdd/2} vh=0 ron=50 roff=1e12

.save i(vvdd_pga) i(vvdd_sh) v(pga_a) v(pga_b) v(pga_c) v(sh_a) v(sh_c) v(vrefa)

.control
let t_stop = 164*250e-9
tran 0.5n $&t_stop 0 10n
* figures from benches/measure/wave.tcl
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata waves.txt v(pga_a) v(pga_b) v(pga_c) v(sh_a) v(sh_c) v(vrefa) i(vvdd_pga) i(vvdd_sh)
.endc
.end
