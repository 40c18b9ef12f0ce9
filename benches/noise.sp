integrator input-referred charge noise at gain 64

* This is an estimate from .noise through the CDS transfer: ngspice has no periodic noise
* analysis, so the noise densities at the two CDS samples, T = 25 us apart, are combined with the
* weight d1^2 + d2^2 - 2 d1 d2 cos(2 pi f T) and integrated by benches/measure/noise.tcl, which also
* sorts the contributions into groups. The second sample sees the integrator at gain 8, the first the
* summing node as the gain-1 loop left it when the units floated a few ns before.
* Gain 64 is the integrator at gain 8 (unit 0 only) with the PGA at x8. The quantity read is the
* charge that the PGA units hold when Cc opens at the second CDS sample, since the amplify phase
* moves exactly that charge to the output. It is referred to the input by the unit capacitance,
* 1.5 pF times cmim, so the probe reads in fC. The PGA's own noise up to the second sample is
* included. Its noise in amplify and the S/H's, referred to the input, are 64 times smaller and
* are not included.

.options sparse

* The bias cell and the PGA are not drawn, so a configuration that lists only the integrator takes their
* schematics from here; signoff drops these copies where it supplies the cells itself.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pga.spice

* supplies and references
Vdd avdd 0 {vdd}
Vcmi vcmi_src 0 dc 0.6 ac 1
Rcmi vcmi_src vcmi 25k
Vref vref_src 0 2.0
Rref vref_src vref 50

* bias cell; the outputs that feed no block here go into diodes like the blocks' own
Xbias avdd 0 ibias ib_pga ib_sh ib_c0 ib_c1 ib_c2 ib_c3 bias
Xd_sh ib_sh ib_sh 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c0 ib_c0 ib_c0 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c1 ib_c1 ib_c1 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c2 ib_c2 ib_c2 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1
Xd_c3 ib_c3 ib_c3 0 0 sg13_hv_nmos w=5u l=4u ng=1 m=1

* integration at gain 8: reset open, V_CMI held, seven units floating; the second spectrum is taken
* with the units connected
* ports: AVDD AVSS IBIAS VCMI IN OUT RST RST_B TRACK TRACK_B FLOAT
.param float_level = {vdd}
Vfloat float 0 {float_level}
Xint avdd 0 ibias vcmi in out 0 avdd 0 avdd float integrator

* photodiode
Cpd in 0 25p

* The summing node has no DC path in integration. A large L from OUT holds the operating point
* at the reset level and is open at every frequency of the analysis (it is noiseless). With 1e9 H it
* resonated with the feedback units at a few Hz, differently at either gain, which the two samples'
* combination does not cancel; 1e13 H puts that below 0.1 Hz.
Lop out in 1e13
* The V_CMI hold node floats in integration, and its DC level would be set by junction leakage.
* A large L from VCMI to the internal hold node keeps it at the sampled 0.6 V for the operating
* point only; like Lop it is noiseless and open at every frequency of the analysis.
Lhold vcmi xint.vhold 1e13

* PGA in acquire: reset open, Cc connected, every unit's free plate on OUT
* ports: AVDD AVSS IBIAS VREF IN OUT RST RST_B CC CC_B U0..3_OUT(_B) U0..3_REF(_B)
Xpga avdd 0 ib_pga vref out pga_out 0 avdd avdd 0
+ avdd 0 avdd 0 avdd 0 avdd 0 0 avdd 0 avdd 0 avdd 0 avdd pga
* The PGA's summing node has no DC path in acquire either; a large L from its output holds it at
* VREF for the operating point only.
Lpga pga_out xpga.s 1e13
* three flash comparator inputs and wire; the S/H samples only after the window
Cload pga_out 0 80f
* range comparator input
Ccomp out 0 20f

* Held charge: the units' plate voltages weighted by their size (1, 1, 2 and 4 of 8) less the
* summing node, times the unit capacitance in fC per volt. The probe loads no node.
Bheld held 0 V = {1500*cmim} * (0.125*v(xpga.b0) + 0.125*v(xpga.b1) + 0.25*v(xpga.b2) + 0.5*v(xpga.b3) - v(xpga.s))

* First CDS sample. The units float a few ns before it, and the charge they then hold is common to both
* samples. By the summing node's charge, what the first sample adds is v(out) plus the seven floating
* plates' voltages less v(in), as the gain-1 loop left them. With each plate taken at OUT that is
* 8 v(out) - 7 v(in). kfirst, the held charge per volt at OUT at gain 8, puts it in the held charge's units
* and sign. Above some 50 MHz the unit switches' resistance keeps the plates from following OUT, so this
* counts OUT's noise there eight times instead of once and reads high.
.param kfirst = 0
Bfirst first 0 V = {kfirst} * (8*v(out) - 7*v(in))

.control
* operating point: the summing node, OUT and the hold node at V_CMI
op
let op_err = abs(v(in) - 0.6) + abs(v(out) - 0.6) + abs(v(xint.vhold) - 0.6) + abs(v(pga_out) - v(vref))
let op_ok = 1
if op_err > 0.03
  echo "noise: the operating point is not the integration operating point"
  let op_ok = 0
end
* The spectrum is written only at the integration operating point; the post script fails without it.
if op_ok = 1
  noise v(held) vcmi dec 100 1 1g 1
  setplot noise1
  write noise.raw all
  ac lin 1 100 100
  let kfirst = real(v(held) / v(out))
  echo "noise: held charge per volt at OUT at gain 8, $&kfirst fC/V"
  alterparam kfirst = $&kfirst
  alterparam float_level = 0
  reset
  op
  let first_err = abs(v(in) - 0.6) + abs(v(out) - 0.6) + abs(v(xint.vhold) - 0.6) + abs(v(pga_out) - v(vref))
  if first_err > 0.03
    echo "noise: the operating point with the units connected is not the integration operating point"
  else
    noise v(first) vcmi dec 100 1 1g 1
    setplot noise3
    write noise_first.raw all
  end
end
.endc
.end
