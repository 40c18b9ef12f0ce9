Kobalt-span loop stability: integrator, PGA and S/H

* ---- integrator ----

* Every name in this part carries int_ after the element letter, as the PGA's carry pga_ and
* the S/H's sh_, so that the three parts share nothing but ground and one AC analysis serves all.
* The bias cell is left out: with one for each of the 40 instances the operating point did not
* converge at the fast corner. Its output spans 3.7 to 6.8 uA over the corners against the 5 uA here.

* supplies and references
Vint_avdd int_avdd 0 {vdd}
Vint_vcmi int_vcmi_src 0 dc 0.6
Vint_vref int_vref_src 0 2.0

* Every instance has its own 5 uA bias current from the bench, its own 25 kohm
* V_CMI source resistance, photodiode, load and 1 A AC current source. TRACK stays closed.
* No signal may pass between instances through a shared node, since each figure is read from
* the node voltages of its own instances.
* Ports: AVDD AVSS IBIAS VCMI IN OUT RST RST_B TRACK TRACK_B FLOAT

* Loop gain. Each configuration is two instances of the cell, one with an AC current into OUT
* and one into IN. The two responses give the impedance matrix of OUT and IN. Its non-reciprocal
* part is the OTA's transconductance, and the loop gain is that transconductance times the
* transfer impedance from OUT to IN with it removed, so no node of the loop has to be cut.
* In integration the summing node has no DC path, so a large L from OUT to IN holds the
* operating point at the reset level; it is open at every frequency of the analysis.

* reset at gain 1
Iint_b_reset_o int_avdd int_ib_reset_o 5u
Rint_cm_reset_o int_vcmi_src int_cm_reset_o 25k
Xint_reset_o int_avdd 0 int_ib_reset_o int_cm_reset_o int_in_reset_o int_out_reset_o int_avdd 0 int_avdd 0 0 integrator
Cint_pd_reset_o int_in_reset_o 0 25p
Rint_vr_reset_o int_vref_src int_vr_reset_o 50
Xint_ld_reset_o int_out_reset_o int_vr_reset_o int_avdd int_load
Iint_ac_reset_o 0 int_out_reset_o dc 0 ac 1
Iint_b_reset_i int_avdd int_ib_reset_i 5u
Rint_cm_reset_i int_vcmi_src int_cm_reset_i 25k
Xint_reset_i int_avdd 0 int_ib_reset_i int_cm_reset_i int_in_reset_i int_out_reset_i int_avdd 0 int_avdd 0 0 integrator
Cint_pd_reset_i int_in_reset_i 0 25p
Rint_vr_reset_i int_vref_src int_vr_reset_i 50
Xint_ld_reset_i int_out_reset_i int_vr_reset_i int_avdd int_load
Iint_ac_reset_i 0 int_in_reset_i dc 0 ac 1

* reset at gain 8
Iint_b_reset8_o int_avdd int_ib_reset8_o 5u
Rint_cm_reset8_o int_vcmi_src int_cm_reset8_o 25k
Xint_reset8_o int_avdd 0 int_ib_reset8_o int_cm_reset8_o int_in_reset8_o int_out_reset8_o int_avdd 0 int_avdd 0 int_avdd integrator
Cint_pd_reset8_o int_in_reset8_o 0 25p
Rint_vr_reset8_o int_vref_src int_vr_reset8_o 50
Xint_ld_reset8_o int_out_reset8_o int_vr_reset8_o int_avdd int_load
Iint_ac_reset8_o 0 int_out_reset8_o dc 0 ac 1
Iint_b_reset8_i int_avdd int_ib_reset8_i 5u
Rint_cm_reset8_i int_vcmi_src int_cm_reset8_i 25k
Xint_reset8_i int_avdd 0 int_ib_reset8_i int_cm_reset8_i int_in_reset8_i int_out_reset8_i int_avdd 0 int_avdd 0 int_avdd integrator
Cint_pd_reset8_i int_in_reset8_i 0 25p
Rint_vr_reset8_i int_vref_src int_vr_reset8_i 50
Xint_ld_reset8_i int_out_reset8_i int_vr_reset8_i int_avdd int_load
Iint_ac_reset8_i 0 int_in_reset8_i dc 0 ac 1

* integration at gain 1, all units
Iint_b_gain1_o int_avdd int_ib_gain1_o 5u
Rint_cm_gain1_o int_vcmi_src int_cm_gain1_o 25k
Xint_gain1_o int_avdd 0 int_ib_gain1_o int_cm_gain1_o int_in_gain1_o int_out_gain1_o 0 int_avdd int_avdd 0 0 integrator
Cint_pd_gain1_o int_in_gain1_o 0 25p
Rint_vr_gain1_o int_vref_src int_vr_gain1_o 50
Xint_ld_gain1_o int_out_gain1_o int_vr_gain1_o int_avdd int_load
Iint_ac_gain1_o 0 int_out_gain1_o dc 0 ac 1
Lint_gain1_o int_out_gain1_o int_in_gain1_o 1e12
Iint_b_gain1_i int_avdd int_ib_gain1_i 5u
Rint_cm_gain1_i int_vcmi_src int_cm_gain1_i 25k
Xint_gain1_i int_avdd 0 int_ib_gain1_i int_cm_gain1_i int_in_gain1_i int_out_gain1_i 0 int_avdd int_avdd 0 0 integrator
Cint_pd_gain1_i int_in_gain1_i 0 25p
Rint_vr_gain1_i int_vref_src int_vr_gain1_i 50
Xint_ld_gain1_i int_out_gain1_i int_vr_gain1_i int_avdd int_load
Iint_ac_gain1_i 0 int_in_gain1_i dc 0 ac 1
Lint_gain1_i int_out_gain1_i int_in_gain1_i 1e12

* integration at gain 8, unit 0 only
Iint_b_gain8_o int_avdd int_ib_gain8_o 5u
Rint_cm_gain8_o int_vcmi_src int_cm_gain8_o 25k
Xint_gain8_o int_avdd 0 int_ib_gain8_o int_cm_gain8_o int_in_gain8_o int_out_gain8_o 0 int_avdd int_avdd 0 int_avdd integrator
Cint_pd_gain8_o int_in_gain8_o 0 25p
Rint_vr_gain8_o int_vref_src int_vr_gain8_o 50
Xint_ld_gain8_o int_out_gain8_o int_vr_gain8_o int_avdd int_load
Iint_ac_gain8_o 0 int_out_gain8_o dc 0 ac 1
Lint_gain8_o int_out_gain8_o int_in_gain8_o 1e12
Iint_b_gain8_i int_avdd int_ib_gain8_i 5u
Rint_cm_gain8_i int_vcmi_src int_cm_gain8_i 25k
Xint_gain8_i int_avdd 0 int_ib_gain8_i int_cm_gain8_i int_in_gain8_i int_out_gain8_i 0 int_avdd int_avdd 0 int_avdd integrator
Cint_pd_gain8_i int_in_gain8_i 0 25p
Rint_vr_gain8_i int_vref_src int_vr_gain8_i 50
Xint_ld_gain8_i int_out_gain8_i int_vr_gain8_i int_avdd int_load
Iint_ac_gain8_i 0 int_in_gain8_i dc 0 ac 1
Lint_gain8_i int_out_gain8_i int_in_gain8_i 1e12

* Open-loop DC gain at integration, gain 1, from the summing node to OUT with the hold node
* quiet, driven by an AC current into IN. OUT returns to IN for DC only, through a level shift
* and a large L, so that OUT sits at V_CMI plus the shift.

* OUT at 0.6 V
Iint_b_dc1 int_avdd int_ib_dc1 5u
Rint_cm_dc1 int_vcmi_src int_cm_dc1 25k
Xint_dc1 int_avdd 0 int_ib_dc1 int_cm_dc1 int_in_dc1 int_out_dc1 0 int_avdd int_avdd 0 0 integrator
Cint_pd_dc1 int_in_dc1 0 25p
Rint_vr_dc1 int_vref_src int_vr_dc1 50
Xint_ld_dc1 int_out_dc1 int_vr_dc1 int_avdd int_load
Iint_ac_dc1 0 int_in_dc1 dc 0 ac 1
Vint_sh_dc1 int_out_dc1 int_sh_dc1 0
Lint_dc1 int_sh_dc1 int_in_dc1 1e12

* OUT at 1.0 V
Iint_b_dc2 int_avdd int_ib_dc2 5u
Rint_cm_dc2 int_vcmi_src int_cm_dc2 25k
Xint_dc2 int_avdd 0 int_ib_dc2 int_cm_dc2 int_in_dc2 int_out_dc2 0 int_avdd int_avdd 0 0 integrator
Cint_pd_dc2 int_in_dc2 0 25p
Rint_vr_dc2 int_vref_src int_vr_dc2 50
Xint_ld_dc2 int_out_dc2 int_vr_dc2 int_avdd int_load
Iint_ac_dc2 0 int_in_dc2 dc 0 ac 1
Vint_sh_dc2 int_out_dc2 int_sh_dc2 0.4
Lint_dc2 int_sh_dc2 int_in_dc2 1e12

* OUT at 1.4 V
Iint_b_dc3 int_avdd int_ib_dc3 5u
Rint_cm_dc3 int_vcmi_src int_cm_dc3 25k
Xint_dc3 int_avdd 0 int_ib_dc3 int_cm_dc3 int_in_dc3 int_out_dc3 0 int_avdd int_avdd 0 0 integrator
Cint_pd_dc3 int_in_dc3 0 25p
Rint_vr_dc3 int_vref_src int_vr_dc3 50
Xint_ld_dc3 int_out_dc3 int_vr_dc3 int_avdd int_load
Iint_ac_dc3 0 int_in_dc3 dc 0 ac 1
Vint_sh_dc3 int_out_dc3 int_sh_dc3 0.8
Lint_dc3 int_sh_dc3 int_in_dc3 1e12

* OUT at 1.75 V
Iint_b_dc4 int_avdd int_ib_dc4 5u
Rint_cm_dc4 int_vcmi_src int_cm_dc4 25k
Xint_dc4 int_avdd 0 int_ib_dc4 int_cm_dc4 int_in_dc4 int_out_dc4 0 int_avdd int_avdd 0 0 integrator
Cint_pd_dc4 int_in_dc4 0 25p
Rint_vr_dc4 int_vref_src int_vr_dc4 50
Xint_ld_dc4 int_out_dc4 int_vr_dc4 int_avdd int_load
Iint_ac_dc4 0 int_in_dc4 dc 0 ac 1
Vint_sh_dc4 int_out_dc4 int_sh_dc4 1.15
Lint_dc4 int_sh_dc4 int_in_dc4 1e12

* Load: the PGA input as seen in acquire, its Cc (eight 0.5 pF units, lumped here into one
* 4 pF cap_cmim) through a closed CMOS switch into the PGA virtual ground, represented by VREF
* through 50 ohm, and one range comparator input of 20 fF
.subckt int_load out vref vdd
Xint_cc out cc cap_cmim w=51.6u l=51.6u m=1
Xint_ccn cc vdd vref 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
Xint_ccp cc 0 vref vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1
Cint_comp out 0 20f
.ends

* ---- PGA ----
*
* Every configuration is two instances of the cell: one gets a 1 A AC current into OUT, the other
* into the summing node, which is the cell's net S reached by its hierarchical name. The two
* responses give the impedance matrix of OUT and S. Its non-reciprocal part is the OTA
* transconductance, and the loop gain is that transconductance times the transfer from OUT to S
* with it removed, so no node of the loop has to be cut.
* Outside reset the summing node has no DC path. A 10 Mohm resistor sets it from a slow servo that
* holds OUT at the level under test (1e9 s time constant, buffered so that OUT sees no load). The
* resistor is a passive part of the network in the loop-gain arithmetic and is negligible against
* the summing node's capacitance near the crossover. A larger value made the operating point fail
* at the fast corner.

* configuration: switches from DC sources, own VREF, IN and bias, S/H input and comparator loads
.subckt pga_cfg out vdd params: rst=0 cc=0 o0=0 o1=0 o2=0 o3=0 r0=0 r1=0 r2=0 r3=0 lvl=2.0 vin=1.2 trk=0 inj=0
Ib vdd ib 5u
Ibs vdd ibs 5u
Vref refsrc 0 2.0
Rref refsrc ref 50
Vin insrc 0 {vin}
Rin insrc in 1k
Vrst rst 0 {rst*vdd}
Vrstb rstb 0 {(1-rst)*vdd}
Vcc cc 0 {cc*vdd}
Vccb ccb 0 {(1-cc)*vdd}
Vo0 o0 0 {o0*vdd}
Vo0b o0b 0 {(1-o0)*vdd}
Vo1 o1 0 {o1*vdd}
Vo1b o1b 0 {(1-o1)*vdd}
Vo2 o2 0 {o2*vdd}
Vo2b o2b 0 {(1-o2)*vdd}
Vo3 o3 0 {o3*vdd}
Vo3b o3b 0 {(1-o3)*vdd}
Vr0 r0 0 {r0*vdd}
Vr0b r0b 0 {(1-r0)*vdd}
Vr1 r1 0 {r1*vdd}
Vr1b r1b 0 {(1-r1)*vdd}
Vr2 r2 0 {r2*vdd}
Vr2b r2b 0 {(1-r2)*vdd}
Vr3 r3 0 {r3*vdd}
Vr3b r3b 0 {(1-r3)*vdd}
Xcell vdd 0 ib ref in out rst rstb cc ccb o0 o0b o1 o1b o2 o2b o3 o3b r0 r0b r1 r1b r2 r2b r3 r3b pga
Ebuf buf 0 out 0 1
Rlp buf lp 1e9
Clp lp 0 1
Bsrv srv 0 V = 2.0 + V(lp) - {lvl}
Rsrv xcell.s srv 1e7
Ra xcell.a in 1e7
Iout 0 out dc 0 ac {1-inj}
Is 0 xcell.s dc 0 ac {inj}
Vcms cmssrc 0 1.1
Rcms cmssrc cms 25k
Vtrk trk 0 {trk*vdd}
Vtrkb trkb 0 {(1-trk)*vdd}
Xsh vdd 0 ibs cms out shout trk trkb sh_buffer
Rsh xsh.s shout 1e6
Ccomp out 0 60f
Cwire out 0 30f
.ends

* the same without the S/H, for the DC gain
.subckt pga_bare out vdd params: rst=0 cc=0 o0=0 o1=0 o2=0 o3=0 r0=0 r1=0 r2=0 r3=0 lvl=2.0 vin=1.2 inj=0
Ib vdd ib 5u
Vref refsrc 0 2.0
Rref refsrc ref 50
Vin insrc 0 {vin}
Rin insrc in 1k
Vrst rst 0 {rst*vdd}
Vrstb rstb 0 {(1-rst)*vdd}
Vcc cc 0 {cc*vdd}
Vccb ccb 0 {(1-cc)*vdd}
Vo0 o0 0 {o0*vdd}
Vo0b o0b 0 {(1-o0)*vdd}
Vo1 o1 0 {o1*vdd}
Vo1b o1b 0 {(1-o1)*vdd}
Vo2 o2 0 {o2*vdd}
Vo2b o2b 0 {(1-o2)*vdd}
Vo3 o3 0 {o3*vdd}
Vo3b o3b 0 {(1-o3)*vdd}
Vr0 r0 0 {r0*vdd}
Vr0b r0b 0 {(1-r0)*vdd}
Vr1 r1 0 {r1*vdd}
Vr1b r1b 0 {(1-r1)*vdd}
Vr2 r2 0 {r2*vdd}
Vr2b r2b 0 {(1-r2)*vdd}
Vr3 r3 0 {r3*vdd}
Vr3b r3b 0 {(1-r3)*vdd}
Xcell vdd 0 ib ref in out rst rstb cc ccb o0 o0b o1 o1b o2 o2b o3 o3b r0 r0b r1 r1b r2 r2b r3 r3b pga
Ebuf buf 0 out 0 1
Rlp buf lp 1e9
Clp lp 0 1
Bsrv srv 0 V = 2.0 + V(lp) - {lvl}
Rsrv xcell.s srv 1e7
Ra xcell.a in 1e7
Iout 0 out dc 0 ac {1-inj}
Is 0 xcell.s dc 0 ac {inj}
Ccomp out 0 60f
Cwire out 0 30f
.ends

Vpga_vdd pga_vdd 0 {vdd}

* reset: unity feedback, every unit between S and VREF, Cc to IN; S/H holds
Xpga_reset_o pga_reset_o pga_vdd pga_cfg rst=1 cc=1 r0=1 r1=1 r2=1 r3=1 vin=0.6 lvl=2.0 inj=0
Xpga_reset_s pga_reset_s pga_vdd pga_cfg rst=1 cc=1 r0=1 r1=1 r2=1 r3=1 vin=0.6 lvl=2.0 inj=1

* acquire: all units from S to OUT, Cc to IN; S/H holds
Xpga_acq_o pga_acq_o pga_vdd pga_cfg cc=1 o0=1 o1=1 o2=1 o3=1 vin=1.2 lvl=1.46 inj=0
Xpga_acq_s pga_acq_s pga_vdd pga_cfg cc=1 o0=1 o1=1 o2=1 o3=1 vin=1.2 lvl=1.46 inj=1

* amplify at each gain, 0.92 V out, S/H tracks
Xpga_x8_o pga_x8_o pga_vdd pga_cfg o0=1 r1=1 r2=1 r3=1 lvl=0.92 trk=1 inj=0
Xpga_x8_s pga_x8_s pga_vdd pga_cfg o0=1 r1=1 r2=1 r3=1 lvl=0.92 trk=1 inj=1
Xpga_x4_o pga_x4_o pga_vdd pga_cfg o0=1 o1=1 r2=1 r3=1 lvl=0.92 trk=1 inj=0
Xpga_x4_s pga_x4_s pga_vdd pga_cfg o0=1 o1=1 r2=1 r3=1 lvl=0.92 trk=1 inj=1
Xpga_x2_o pga_x2_o pga_vdd pga_cfg o3=1 r0=1 r1=1 r2=1 lvl=0.92 trk=1 inj=0
Xpga_x2_s pga_x2_s pga_vdd pga_cfg o3=1 r0=1 r1=1 r2=1 lvl=0.92 trk=1 inj=1
Xpga_x1_o pga_x1_o pga_vdd pga_cfg o0=1 o1=1 o2=1 o3=1 lvl=0.92 trk=1 inj=0
Xpga_x1_s pga_x1_s pga_vdd pga_cfg o0=1 o1=1 o2=1 o3=1 lvl=0.92 trk=1 inj=1

* open-loop DC gain at three output levels, gain 1, capacitive loads only
Xpga_g089_o pga_g089_o pga_vdd pga_bare o0=1 o1=1 o2=1 o3=1 lvl=0.89 inj=0
Xpga_g089_s pga_g089_s pga_vdd pga_bare o0=1 o1=1 o2=1 o3=1 lvl=0.89 inj=1
Xpga_g145_o pga_g145_o pga_vdd pga_bare o0=1 o1=1 o2=1 o3=1 lvl=1.45 inj=0
Xpga_g145_s pga_g145_s pga_vdd pga_bare o0=1 o1=1 o2=1 o3=1 lvl=1.45 inj=1
Xpga_g200_o pga_g200_o pga_vdd pga_bare o0=1 o1=1 o2=1 o3=1 lvl=2.0 inj=0
Xpga_g200_s pga_g200_s pga_vdd pga_bare o0=1 o1=1 o2=1 o3=1 lvl=2.0 inj=1

* ---- S/H ----
*
* Every configuration is two instances of the cell: one gets a 1 A AC current into OUT, the other
* into the summing node, which is the cell's net S reached by its hierarchical name. The two
* responses give the impedance matrix of OUT and S. Its non-reciprocal part is the OTA
* transconductance, and the loop gain is that transconductance times the transfer from OUT to S
* with it removed, so no node of the loop has to be cut.
* In hold the summing node has no DC path. A 1 Gohm resistor sets it from a slow servo that holds
* OUT at the level under test (1e9 s time constant, buffered so that OUT sees no load). The
* resistor is a passive part of the network in the loop-gain arithmetic.

* configuration: own bias, VCMS tap, input source and SAR input
.subckt sh_cfg out vdd params: trk=0 lvl=1.5 inj=0 sar=1
Ib vdd ib 5u
Vcms cmssrc 0 1.1
Rcms cmssrc cms 25k
Vin insrc 0 {lvl}
Rin insrc in 1k
Vtrk trk 0 {trk*vdd}
Vtrkb trkb 0 {(1-trk)*vdd}
Xcell vdd 0 ib cms in out trk trkb sh_buffer
Ebuf buf 0 out 0 1
Rlp buf lp 1e9
Clp lp 0 1
Bsrv srv 0 V = 1.1 + V(lp) - {lvl}
Rsrv xcell.s srv 1e9
Rsar out sar 200
Csar sar 0 {sar*4p}
Iout 0 out dc 0 ac {1-inj}
Is 0 xcell.s dc 0 ac {inj}
.ends

Vsh_vdd sh_vdd 0 {vdd}

* hold, driving the SAR input, at three output levels
Xsh_h089_o sh_h089_o sh_vdd sh_cfg lvl=0.89 inj=0
Xsh_h089_s sh_h089_s sh_vdd sh_cfg lvl=0.89 inj=1
Xsh_h150_o sh_h150_o sh_vdd sh_cfg lvl=1.5 inj=0
Xsh_h150_s sh_h150_s sh_vdd sh_cfg lvl=1.5 inj=1
Xsh_h200_o sh_h200_o sh_vdd sh_cfg lvl=2.0 inj=0
Xsh_h200_s sh_h200_s sh_vdd sh_cfg lvl=2.0 inj=1

* hold with the SAR switch open
Xsh_open_o sh_open_o sh_vdd sh_cfg lvl=1.5 inj=0 sar=0
Xsh_open_s sh_open_s sh_vdd sh_cfg lvl=1.5 inj=1 sar=0

* track: unity feedback at VCMS, sampling capacitor on a 1 kohm source
Xsh_track_o sh_track_o sh_vdd sh_cfg trk=1 lvl=1.1 inj=0 sar=0
Xsh_track_s sh_track_s sh_vdd sh_cfg trk=1 lvl=1.1 inj=1 sar=0

.control
* The transient fallback of the operating point is cut to 1 us: a loop with positive feedback never
* settles, and the default 10 us of it took over half an hour.
optran 1 1 1 100n 1u 0
op
* operating point: summing nodes at V_CMI and the DC-gain outputs at their levels
set int_op_ok = 1
foreach int_case reset_o reset_i reset8_o reset8_i gain1_o gain1_i gain8_o gain8_i dc1 dc2 dc3 dc4
  let int_err = abs(v(int_in_{$int_case}) - 0.6)
  if int_err > 0.02
    echo "int: summing node of case $int_case is not at V_CMI"
    set int_op_ok = 0
  end
end
let int_shift = vector(4)
let int_shift[1] = 0.4
let int_shift[2] = 0.8
let int_shift[3] = 1.15
let int_k = 0
foreach int_case dc1 dc2 dc3 dc4
  let int_err = abs(v(int_out_{$int_case}) - v(int_in_{$int_case}) - int_shift[int_k])
  if int_err > 0.001
    echo "int: output of case $int_case is not at its level"
    set int_op_ok = 0
  end
  let int_k = int_k + 1
end

ac dec 20 10 1g

* loop gain from the impedance matrix of OUT (o) and IN (i)
let int_pm_worst = 1000
foreach int_case reset reset8 gain1 gain8
  let int_zoo = v(int_out_{$int_case}_o)
  let int_zio = v(int_in_{$int_case}_o)
  let int_zoi = v(int_out_{$int_case}_i)
  let int_zii = v(int_in_{$int_case}_i)
  let int_det = int_zoo * int_zii - int_zoi * int_zio
  let int_y11 = int_zii / int_det
  let int_y12 = -int_zoi / int_det
  let int_y21 = -int_zio / int_det
  let int_y22 = int_zoo / int_det
  let int_gm = int_y12 - int_y21
  let int_zr = -int_y21 / (int_y11 * int_y22 - int_y21 * int_y21)
  let int_t = int_gm * int_zr
  let int_mag = mag(int_t)
  let int_ph = cph(int_t) * 180 / pi
  * negative feedback has a large loop gain with a positive real part at the lowest frequency
  let int_low_ok = 0
  if real(int_t[0]) > 10
    let int_low_ok = 1
  end
  let int_n = length(int_mag)
  let int_k = 0
  let int_found = 0
  let int_fu = 0
  let int_pm = 0
  * first fall of |T| through 1, interpolated on log magnitude
  while int_k < int_n - 1
    if int_found = 0
      if int_mag[int_k] >= 1
        if int_mag[int_k + 1] < 1
          let int_a = log(int_mag[int_k]) / (log(int_mag[int_k]) - log(int_mag[int_k + 1]))
          let int_phu = int_ph[int_k] + int_a * (int_ph[int_k + 1] - int_ph[int_k])
          let int_fu = real(frequency[int_k]) * (real(frequency[int_k + 1]) / real(frequency[int_k])) ^ int_a
          let int_pm = 180 + int_phu
          let int_found = 1
        end
      end
    end
    let int_k = int_k + 1
  end
  if int_low_ok = 0
    echo "int: loop gain of case $int_case is not large and positive at the lowest frequency"
    let int_found = 0
  end
  if int_found = 1
    let int_fu = int_fu / 1e6
    echo "pm_int_{$int_case}_deg = $&int_pm"
    echo "ugb_int_{$int_case}_mhz = $&int_fu"
    if int_pm < int_pm_worst
      let int_pm_worst = int_pm
    end
  else
    echo "int: no unity crossing of the loop gain in case $int_case"
    let int_pm_worst = -1000
  end
end
if $int_op_ok = 0
  let int_pm_worst = -1000
end
if int_pm_worst > -1000
  echo "pm_int_deg = $&int_pm_worst"
end

* open-loop DC gain at the lowest frequency, 10 Hz, well below the output pole
let int_gain_min = 1000
foreach int_case dc1 dc2 dc3 dc4
  let int_a0 = mag(v(int_out_{$int_case}) / (v(xint_{$int_case}.vhold) - v(int_in_{$int_case})))
  let int_db = 20 * log10(int_a0[0])
  if $int_op_ok = 1
    echo "int_dc_gain_{$int_case}_db = $&int_db"
  end
  if int_db < int_gain_min
    let int_gain_min = int_db
  end
end
if $int_op_ok = 1
  echo "int_dc_gain_min_db = $&int_gain_min"
end

* loop gain: OTA transconductance times the passive transfer from OUT to S
* reset
let pga_a = v(pga_reset_o)
let pga_b = v(xpga_reset_o.xcell.s)
let pga_c = v(pga_reset_s)
let pga_d = v(xpga_reset_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)
meas ac pga_fc_reset when pga_tdb=0 fall=1
meas ac pga_ph_reset find pga_tph at=pga_fc_reset
let pm_pga_reset_deg = 180 + pga_ph_reset

* acquire
let pga_a = v(pga_acq_o)
let pga_b = v(xpga_acq_o.xcell.s)
let pga_c = v(pga_acq_s)
let pga_d = v(xpga_acq_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)
meas ac pga_fc_acquire when pga_tdb=0 fall=1
meas ac pga_ph_acquire find pga_tph at=pga_fc_acquire
let pm_pga_acquire_deg = 180 + pga_ph_acquire

* x8
let pga_a = v(pga_x8_o)
let pga_b = v(xpga_x8_o.xcell.s)
let pga_c = v(pga_x8_s)
let pga_d = v(xpga_x8_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)
meas ac pga_fc_x8 when pga_tdb=0 fall=1
meas ac pga_ph_x8 find pga_tph at=pga_fc_x8
let pm_pga_x8_deg = 180 + pga_ph_x8

* x4
let pga_a = v(pga_x4_o)
let pga_b = v(xpga_x4_o.xcell.s)
let pga_c = v(pga_x4_s)
let pga_d = v(xpga_x4_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)
meas ac pga_fc_x4 when pga_tdb=0 fall=1
meas ac pga_ph_x4 find pga_tph at=pga_fc_x4
let pm_pga_x4_deg = 180 + pga_ph_x4

* x2
let pga_a = v(pga_x2_o)
let pga_b = v(xpga_x2_o.xcell.s)
let pga_c = v(pga_x2_s)
let pga_d = v(xpga_x2_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)
meas ac pga_fc_x2 when pga_tdb=0 fall=1
meas ac pga_ph_x2 find pga_tph at=pga_fc_x2
let pm_pga_x2_deg = 180 + pga_ph_x2

* x1
let pga_a = v(pga_x1_o)
let pga_b = v(xpga_x1_o.xcell.s)
let pga_c = v(pga_x1_s)
let pga_d = v(xpga_x1_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)
meas ac pga_fc_x1 when pga_tdb=0 fall=1
meas ac pga_ph_x1 find pga_tph at=pga_fc_x1
let pm_pga_x1_deg = 180 + pga_ph_x1

let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_t = pga_gm*pga_b*pga_det/(pga_d*pga_a - pga_b*pga_b)
let pga_tdb = db(pga_t)
let pga_tph = 180/pi*cph(pga_t)

* open-loop DC gain: transconductance over the output conductance at 10 Hz
let pga_a = v(pga_g089_o)
let pga_b = v(xpga_g089_o.xcell.s)
let pga_c = v(pga_g089_s)
let pga_d = v(xpga_g089_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_gain = db(pga_gm*pga_det/pga_d)
let pga_dc_gain_089_db = pga_gain[0]

let pga_a = v(pga_g145_o)
let pga_b = v(xpga_g145_o.xcell.s)
let pga_c = v(pga_g145_s)
let pga_d = v(xpga_g145_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_gain = db(pga_gm*pga_det/pga_d)
let pga_dc_gain_145_db = pga_gain[0]

let pga_a = v(pga_g200_o)
let pga_b = v(xpga_g200_o.xcell.s)
let pga_c = v(pga_g200_s)
let pga_d = v(xpga_g200_s.xcell.s)
let pga_det = pga_a*pga_d - pga_c*pga_b
let pga_gm = (pga_b - pga_c)/pga_det
let pga_gain = db(pga_gm*pga_det/pga_d)
let pga_dc_gain_200_db = pga_gain[0]

* worst cases
let pm_pga_deg = pm_pga_reset_deg
if pm_pga_acquire_deg < pm_pga_deg
  let pm_pga_deg = pm_pga_acquire_deg
end
if pm_pga_x8_deg < pm_pga_deg
  let pm_pga_deg = pm_pga_x8_deg
end
if pm_pga_x4_deg < pm_pga_deg
  let pm_pga_deg = pm_pga_x4_deg
end
if pm_pga_x2_deg < pm_pga_deg
  let pm_pga_deg = pm_pga_x2_deg
end
if pm_pga_x1_deg < pm_pga_deg
  let pm_pga_deg = pm_pga_x1_deg
end
let pga_dc_gain_min_db = pga_dc_gain_089_db
if pga_dc_gain_145_db < pga_dc_gain_min_db
  let pga_dc_gain_min_db = pga_dc_gain_145_db
end
if pga_dc_gain_200_db < pga_dc_gain_min_db
  let pga_dc_gain_min_db = pga_dc_gain_200_db
end

print pm_pga_reset_deg pm_pga_acquire_deg pm_pga_x8_deg pm_pga_x4_deg pm_pga_x2_deg pm_pga_x1_deg
print pga_dc_gain_089_db pga_dc_gain_145_db pga_dc_gain_200_db
print pm_pga_deg pga_dc_gain_min_db

* loop gain: OTA transconductance times the passive transfer from OUT to S
* hold 089
let sh_a = v(sh_h089_o)
let sh_b = v(xsh_h089_o.xcell.s)
let sh_c = v(sh_h089_s)
let sh_d = v(xsh_h089_s.xcell.s)
let sh_det = sh_a*sh_d - sh_c*sh_b
let sh_gm = (sh_b - sh_c)/sh_det
let sh_t = sh_gm*sh_b*sh_det/(sh_d*sh_a - sh_b*sh_b)
let sh_tdb = db(sh_t)
let sh_tph = 180/pi*cph(sh_t)
meas ac sh_fc_h089 when sh_tdb=0 fall=1
meas ac sh_ph_h089 find sh_tph at=sh_fc_h089
let pm_sh_hold_089_deg = 180 + sh_ph_h089
let sh_gain = db(sh_gm*sh_det/sh_d)
let sh_dc_gain_089_db = sh_gain[0]

* hold 150
let sh_a = v(sh_h150_o)
let sh_b = v(xsh_h150_o.xcell.s)
let sh_c = v(sh_h150_s)
let sh_d = v(xsh_h150_s.xcell.s)
let sh_det = sh_a*sh_d - sh_c*sh_b
let sh_gm = (sh_b - sh_c)/sh_det
let sh_t = sh_gm*sh_b*sh_det/(sh_d*sh_a - sh_b*sh_b)
let sh_tdb = db(sh_t)
let sh_tph = 180/pi*cph(sh_t)
meas ac sh_fc_h150 when sh_tdb=0 fall=1
meas ac sh_ph_h150 find sh_tph at=sh_fc_h150
let pm_sh_hold_150_deg = 180 + sh_ph_h150
let sh_gain = db(sh_gm*sh_det/sh_d)
let sh_dc_gain_150_db = sh_gain[0]

* hold 200
let sh_a = v(sh_h200_o)
let sh_b = v(xsh_h200_o.xcell.s)
let sh_c = v(sh_h200_s)
let sh_d = v(xsh_h200_s.xcell.s)
let sh_det = sh_a*sh_d - sh_c*sh_b
let sh_gm = (sh_b - sh_c)/sh_det
let sh_t = sh_gm*sh_b*sh_det/(sh_d*sh_a - sh_b*sh_b)
let sh_tdb = db(sh_t)
let sh_tph = 180/pi*cph(sh_t)
meas ac sh_fc_h200 when sh_tdb=0 fall=1
meas ac sh_ph_h200 find sh_tph at=sh_fc_h200
let pm_sh_hold_200_deg = 180 + sh_ph_h200
let sh_gain = db(sh_gm*sh_det/sh_d)
let sh_dc_gain_200_db = sh_gain[0]

* hold open
let sh_a = v(sh_open_o)
let sh_b = v(xsh_open_o.xcell.s)
let sh_c = v(sh_open_s)
let sh_d = v(xsh_open_s.xcell.s)
let sh_det = sh_a*sh_d - sh_c*sh_b
let sh_gm = (sh_b - sh_c)/sh_det
let sh_t = sh_gm*sh_b*sh_det/(sh_d*sh_a - sh_b*sh_b)
let sh_tdb = db(sh_t)
let sh_tph = 180/pi*cph(sh_t)
meas ac sh_fc_open when sh_tdb=0 fall=1
meas ac sh_ph_open find sh_tph at=sh_fc_open
let pm_sh_hold_open_deg = 180 + sh_ph_open

* track
let sh_a = v(sh_track_o)
let sh_b = v(xsh_track_o.xcell.s)
let sh_c = v(sh_track_s)
let sh_d = v(xsh_track_s.xcell.s)
let sh_det = sh_a*sh_d - sh_c*sh_b
let sh_gm = (sh_b - sh_c)/sh_det
let sh_t = sh_gm*sh_b*sh_det/(sh_d*sh_a - sh_b*sh_b)
let sh_tdb = db(sh_t)
let sh_tph = 180/pi*cph(sh_t)
meas ac sh_fc_track when sh_tdb=0 fall=1
meas ac sh_ph_track find sh_tph at=sh_fc_track
let pm_sh_track_deg = 180 + sh_ph_track

* worst case in hold with the SAR input
let pm_sh_deg = pm_sh_hold_089_deg
if pm_sh_hold_150_deg < pm_sh_deg
  let pm_sh_deg = pm_sh_hold_150_deg
end
if pm_sh_hold_200_deg < pm_sh_deg
  let pm_sh_deg = pm_sh_hold_200_deg
end
let sh_dc_gain_min_db = sh_dc_gain_089_db
if sh_dc_gain_150_db < sh_dc_gain_min_db
  let sh_dc_gain_min_db = sh_dc_gain_150_db
end
if sh_dc_gain_200_db < sh_dc_gain_min_db
  let sh_dc_gain_min_db = sh_dc_gain_200_db
end

print pm_sh_hold_089_deg pm_sh_hold_150_deg pm_sh_hold_200_deg pm_sh_hold_open_deg pm_sh_track_deg
print sh_fc_h089 sh_fc_h150 sh_fc_h200 sh_fc_open sh_fc_track
print sh_dc_gain_089_db sh_dc_gain_150_db sh_dc_gain_200_db
print pm_sh_deg sh_dc_gain_min_db
.endc
.end
