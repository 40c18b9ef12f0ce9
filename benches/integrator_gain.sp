Integrator OTA open-loop DC gain over the output range, fed from the bias cell

.include $ROOT/build/netlist/bias.spice

Vdd avdd 0 {vdd}
Vcmi vcmi_src 0 0.6

* One integrator with its own bias cell at each output level. Integration at gain 1: reset
* open, V_CMI tracking, every unit in feedback. OUT returns to IN for DC only, through a level
* shift and a large L, so that OUT sits at V_CMI plus the shift while the loop is open at 1 Hz.
.subckt level avdd vcmi_src in out shift=0
Xbias avdd 0 ibias ib_pga ib_sh ib_c0 ib_c1 ib_c2 ib_c3 bias
Xd_pga ib_pga ib_pga 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_sh ib_sh ib_sh 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c0 ib_c0 ib_c0 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c1 ib_c1 ib_c1 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c2 ib_c2 ib_c2 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c3 ib_c3 ib_c3 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Rcmi vcmi_src vcmi 25k
* ports: AVDD AVSS IBIAS VCMI IN OUT RST RST_B TRACK TRACK_B FLOAT
Xint avdd 0 ibias vcmi in out 0 avdd avdd 0 0 integrator
Cpd in 0 25p
Ccomp out 0 20f
Vshift out shifted {shift}
Lfb shifted in 1e12
Iac 0 in dc 0 ac 1
.ends

Xl0 avdd vcmi_src in0 out0 level shift=0
Xl1 avdd vcmi_src in1 out1 level shift=0.4
Xl2 avdd vcmi_src in2 out2 level shift=0.8
Xl3 avdd vcmi_src in3 out3 level shift=1.15

.control
op
let level_error = abs(v(out0) - 0.6) + abs(v(out1) - 1.0) + abs(v(out2) - 1.4) + abs(v(out3) - 1.75)
let ok = 1
if level_error > 0.02
  echo "integrator_gain: OUT did not reach its four levels"
  let ok = 0
end
set level_ok = $&ok
ac lin 1 1 1
let g0 = db(v(out0) / v(in0))
let g1 = db(v(out1) / v(in1))
let g2 = db(v(out2) / v(in2))
let g3 = db(v(out3) / v(in3))
let worst = g0
if g1 < worst
  let worst = g1
end
if g2 < worst
  let worst = g2
end
if g3 < worst
  let worst = g3
end
if $level_ok = 1
  echo "gain_0v60_db = $&g0"
  echo "gain_1v00_db = $&g1"
  echo "gain_1v40_db = $&g2"
  echo "gain_1v75_db = $&g3"
  echo "min_gain_db = $&worst"
end
.endc
.end
