Kobalt-span loop stability: integrator, PGA and S/H

* Every loop is one instance of its cell. Two AC analyses drive it with a 1 A current, first
* into OUT and then into the summing node, and the two responses give the impedance matrix of
* those nodes. Its non-reciprocal part is the OTA's transconductance, and the loop gain is that
* transconductance times the transfer impedance from OUT to the summing node with it removed, so
* no node of the loop has to be cut. benches/measure/loop.tcl does the arithmetic from loop.raw.
* Five points a decade put the phase margin within 0.2 deg of a sweep at twenty.
* Each instance takes its bias current from an output of a bias cell at the corner. Every output
* of the bias cell is the same mirror unit, so the comparator outputs feed loops here as well.
* Instances share only the supplies and the bias cells, whose cascoded outputs keep one loop's
* AC drive from reaching another: at tt, seven integrator loops on one bias cell read within
* 0.03 deg of the same loops fed one by one from 5 uA sources.

* ---- integrator ----

* supplies, references and the bias cell
Vint_avdd int_avdd 0 {vdd}
Vint_vcmi int_vcmi_src 0 dc 0.6
Vint_vref int_vref_src 0 2.0
Xint_bias int_avdd 0 int_ib_reset int_ib_reset8 int_ib_gain1 int_ib_gain8 int_ib_dc2 int_ib_dc3
+ int_ib_dc4 bias

* One case: own V_CMI source resistance, photodiode, load and AC sources. TRACK stays closed.
* In integration the summing node has no DC path, so a large L from OUT to IN holds the
* operating point; a level shift in series sets OUT at V_CMI plus the shift for the DC gain at
* other output levels. The L is open at every frequency of the analysis.
* A loop with positive feedback latches away from its level, where it still has an unstable
* equilibrium that ngspice's operating point did not find, with .nodeset or without. For such a
* case the control section lowers Rhold from 1e15 to 1 ohm, so that Vhold holds OUT at the level
* through another large L, and the loop is measured there.
* Ports of the integrator: AVDD AVSS IBIAS VCMI IN OUT RST RST_B TRACK TRACK_B FLOAT
.subckt int_case ib out vdd vcmi_src vref_src rst rst_b float params: shift=0
Rcm vcmi_src cm 25k
Xcell vdd 0 ib cm in out rst rst_b vdd 0 float integrator
Cpd in 0 25p
Rvr vref_src vr 50
Xload out vr vdd int_load
Vshift out shifted {shift}
Lop shifted in 1e12
Vhold level vcmi_src {shift}
Rhold level held 1e15
Lhold held out 1e12
Iac_out 0 out dc 0 ac 0
Iac_sum 0 in dc 0 ac 0
.ends

* Load: the PGA input as seen in acquire, its Cc (eight 0.5 pF units, lumped here into one
* 4 pF cap_cmim) through a closed CMOS switch into the PGA virtual ground, represented by VREF
* through 50 ohm, and one range comparator input of 20 fF
.subckt int_load out vref vdd
Xcc out cc cap_cmim w=51.6u l=51.6u m=1
Xccn cc vdd vref 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
Xccp cc 0 vref vdd sg13_hv_pmos w=8u l=0.4u ng=1 m=1
Ccomp out 0 20f
.ends

* reset at gain 1 and at gain 8, integration at gain 1 (all units) and at gain 8 (unit 0 only)
Xint_reset int_ib_reset int_reset int_avdd int_vcmi_src int_vref_src int_avdd 0 0 int_case
Xint_reset8 int_ib_reset8 int_reset8 int_avdd int_vcmi_src int_vref_src int_avdd 0 int_avdd int_case
Xint_gain1 int_ib_gain1 int_gain1 int_avdd int_vcmi_src int_vref_src 0 int_avdd 0 int_case
Xint_gain8 int_ib_gain8 int_gain8 int_avdd int_vcmi_src int_vref_src 0 int_avdd int_avdd int_case

* open-loop DC gain at gain 1 with OUT at 1.0, 1.4 and 1.75 V; gain1 gives it at 0.6 V
Xint_dc2 int_ib_dc2 int_dc2 int_avdd int_vcmi_src int_vref_src 0 int_avdd 0 int_case shift=0.4
Xint_dc3 int_ib_dc3 int_dc3 int_avdd int_vcmi_src int_vref_src 0 int_avdd 0 int_case shift=0.8
Xint_dc4 int_ib_dc4 int_dc4 int_avdd int_vcmi_src int_vref_src 0 int_avdd 0 int_case shift=1.15

* ---- PGA ----

* Outside reset the summing node has no DC path. A 10 Mohm resistor sets it from a slow servo that
* holds OUT at the level under test (1e9 s time constant, buffered so that OUT sees no load). The
* resistor is a passive part of the network in the loop-gain arithmetic and is negligible against
* the summing node's capacitance near the crossover. A larger value made the operating point fail
* at the fast corner.

Vpga_vdd pga_vdd 0 {vdd}
Xpga_bias1 pga_vdd 0 pga_ib_reset pga_ib_acq pga_ib_x8 pga_ib_x4 pga_ib_x2 pga_ib_x1 pga_ib_g089 bias
Xpga_bias2 pga_vdd 0 pga_ib_g145 pga_ib_g200 sh_ib_reset sh_ib_acq sh_ib_x8 sh_ib_x4 sh_ib_x2 bias

* configuration: switches from DC sources, own VREF and IN, and the S/H input and comparator
* loads; the S/H is the loop's load and has its own bias
.subckt pga_cfg out vdd ib ibs params: rst=0 cc=0 o0=0 o1=0 o2=0 o3=0 r0=0 r1=0 r2=0 r3=0 lvl=2.0
+ vin=1.2 trk=0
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
Iac_out 0 out dc 0 ac 0
Iac_sum 0 xcell.s dc 0 ac 0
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
.subckt pga_bare out vdd ib params: rst=0 cc=0 o0=0 o1=0 o2=0 o3=0 r0=0 r1=0 r2=0 r3=0 lvl=2.0
+ vin=1.2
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
Iac_out 0 out dc 0 ac 0
Iac_sum 0 xcell.s dc 0 ac 0
Ccomp out 0 60f
Cwire out 0 30f
.ends

* reset: unity feedback, every unit between S and VREF, Cc to IN; S/H holds
Xpga_reset pga_reset pga_vdd pga_ib_reset sh_ib_reset pga_cfg rst=1 cc=1 r0=1 r1=1 r2=1 r3=1 vin=0.6
+ lvl=2.0

* acquire: all units from S to OUT, Cc to IN; S/H holds
Xpga_acq pga_acq pga_vdd pga_ib_acq sh_ib_acq pga_cfg cc=1 o0=1 o1=1 o2=1 o3=1 vin=1.2 lvl=1.46

* amplify at each gain, 0.92 V out, S/H tracks
Xpga_x8 pga_x8 pga_vdd pga_ib_x8 sh_ib_x8 pga_cfg o0=1 r1=1 r2=1 r3=1 lvl=0.92 trk=1
Xpga_x4 pga_x4 pga_vdd pga_ib_x4 sh_ib_x4 pga_cfg o0=1 o1=1 r2=1 r3=1 lvl=0.92 trk=1
Xpga_x2 pga_x2 pga_vdd pga_ib_x2 sh_ib_x2 pga_cfg o3=1 r0=1 r1=1 r2=1 lvl=0.92 trk=1
Xpga_x1 pga_x1 pga_vdd pga_ib_x1 sh_ib_x1 pga_cfg o0=1 o1=1 o2=1 o3=1 lvl=0.92 trk=1

* open-loop DC gain at three output levels, gain 1, capacitive loads only
Xpga_g089 pga_g089 pga_vdd pga_ib_g089 pga_bare o0=1 o1=1 o2=1 o3=1 lvl=0.89
Xpga_g145 pga_g145 pga_vdd pga_ib_g145 pga_bare o0=1 o1=1 o2=1 o3=1 lvl=1.45
Xpga_g200 pga_g200 pga_vdd pga_ib_g200 pga_bare o0=1 o1=1 o2=1 o3=1 lvl=2.0

* ---- S/H ----

* In hold the summing node has no DC path. A 1 Gohm resistor sets it from a slow servo that holds
* OUT at the level under test (1e9 s time constant, buffered so that OUT sees no load). The
* resistor is a passive part of the network in the loop-gain arithmetic.

Vsh_vdd sh_vdd 0 {vdd}
Xsh_bias sh_vdd 0 sh_ib_x1 sh_ib_h089 sh_ib_h150 sh_ib_h200 sh_ib_open sh_ib_track sh_ib_spare bias
Xsh_spare sh_ib_spare sh_ib_spare 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1

* configuration: own VCMS tap, input source and SAR input
.subckt sh_cfg out vdd ib params: trk=0 lvl=1.5 sar=1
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
Iac_out 0 out dc 0 ac 0
Iac_sum 0 xcell.s dc 0 ac 0
.ends

* hold, driving the SAR input, at three output levels
Xsh_h089 sh_h089 sh_vdd sh_ib_h089 sh_cfg lvl=0.89
Xsh_h150 sh_h150 sh_vdd sh_ib_h150 sh_cfg lvl=1.5
Xsh_h200 sh_h200 sh_vdd sh_ib_h200 sh_cfg lvl=2.0

* hold with the SAR switch open
Xsh_open sh_open sh_vdd sh_ib_open sh_cfg lvl=1.5 sar=0

* track: unity feedback at VCMS, sampling capacitor on a 1 kohm source
Xsh_track sh_track sh_vdd sh_ib_track sh_cfg trk=1 lvl=1.1 sar=0

.options klu keepopinfo

.control
* The transient fallback of the operating point is cut to 1 us: a loop with positive feedback never
* settles, and the default 10 us of it took over half an hour.
optran 1 1 1 100n 1u 0

set cases = ( int_reset int_reset8 int_gain1 int_gain8 int_dc2 int_dc3 int_dc4 )
set cases = ( $cases pga_reset pga_acq pga_x8 pga_x4 pga_x2 pga_x1 pga_g089 pga_g145 pga_g200 )
set cases = ( $cases sh_h089 sh_h150 sh_h200 sh_open sh_track )
foreach case $cases
  alter @i.x{$case}.iac_out[acmag] = 1
end

* First AC analysis, 1 A into OUT. Its operating point (plot opN) is checked first, since every
* AC analysis solves the operating point again and each solve is most of the run time. Summing
* nodes must sit at V_CMI and every output at its level. An integrator case that is off its level
* gets OUT held there, and the analysis runs once more; a case off its level after that fails.
* Flags are variables rather than vectors, since a vector lives in the plot that was current.
set run = 0
set again = 1
while $again = 1
  ac dec 5 10 1g
  set out_plot = "$curplot"
  let run = $run + 1
  set run = "$&run"
  setplot op$run
  set op_plot = "$curplot"
  set op_ok = 1
  set again = 0
  compose levels values 0.6 0.6 0.6 0.6 1.0 1.4 1.75
  let k = 0
  foreach case int_reset int_reset8 int_gain1 int_gain8 int_dc2 int_dc3 int_dc4
    let error = abs(v(x{$case}.in) - 0.6) + abs(v({$case}) - levels[k])
    if error > 0.02
      if $run = 1
        echo "stability: summing node or output of $case is not at its level, OUT is held there"
        alter @r.x{$case}.rhold[resistance] = 1
        set again = 1
      else
        echo "stability: summing node or output of $case is not at its level"
        set op_ok = 0
      end
    end
    let k = k + 1
  end
  compose levels values 2.0 1.46 0.92 0.92 0.92 0.92 0.89 1.45 2.0 0.89 1.5 2.0 1.5 1.1
  let k = 0
  foreach case pga_reset pga_acq pga_x8 pga_x4 pga_x2 pga_x1 pga_g089 pga_g145 pga_g200 sh_h089 sh_h150 sh_h200 sh_open sh_track
    let error = abs(v({$case}) - levels[k])
    if error > 0.01
      echo "stability: output of $case is not at its level"
      set op_ok = 0
    end
    let k = k + 1
  end
  if $op_ok = 0
    set again = 0
  end
end

* Second AC analysis, 1 A into the summing node. The loops are written only at the operating
* point; the post script fails without them. CASE_hold is the current that Vhold supplies.
if $op_ok = 1
  foreach case $cases
    alter @i.x{$case}.iac_out[acmag] = 0
    alter @i.x{$case}.iac_sum[acmag] = 1
  end
  ac dec 5 10 1g
  set vectors = ( )
  foreach case int_reset int_reset8 int_gain1 int_gain8 int_dc2 int_dc3 int_dc4
    let {$case}_oo = {$out_plot}.v({$case})
    let {$case}_so = {$out_plot}.v(x{$case}.in)
    let {$case}_os = v({$case})
    let {$case}_ss = v(x{$case}.in)
    let {$case}_hold = 0 * {$case}_ss + {$op_plot}.i(v.x{$case}.vhold)
    set vectors = ( $vectors {$case}_oo {$case}_so {$case}_os {$case}_ss {$case}_hold )
  end
  foreach case pga_reset pga_acq pga_x8 pga_x4 pga_x2 pga_x1 pga_g089 pga_g145 pga_g200 sh_h089 sh_h150 sh_h200 sh_open sh_track
    let {$case}_oo = {$out_plot}.v({$case})
    let {$case}_so = {$out_plot}.v(x{$case}.xcell.s)
    let {$case}_os = v({$case})
    let {$case}_ss = v(x{$case}.xcell.s)
    set vectors = ( $vectors {$case}_oo {$case}_so {$case}_os {$case}_ss )
  end
  write loop.raw $vectors
end
.endc
.end
