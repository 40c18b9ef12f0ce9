integrator supply rejection at gain 64

* The circuit of benches/noise.sp with the AC source on AVDD: the held charge per volt of AVDD, read
* by the same probe. An AVDD that differs between the two CDS samples by dV moves the held charge by
* the low-frequency transfer times dV, and a ripple of amplitude A at f by the transfer at f times
* |2 sin(pi f T)| A. benches/measure/supply.tcl takes both from supply.raw. AVDD in amplify and hold is
* not included; the PGA and S/H see it, referred to the input, 64 times smaller.

.options sparse

* The bias cell and the PGA are not drawn, so a configuration that lists only the integrator takes their
* schematics from here; signoff drops these copies where it supplies the cells itself.
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/pga.spice

* supplies and references
Vdd avdd 0 dc {vdd} ac 1
Vcmi vcmi_src 0 dc 0.6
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

* integration at gain 8: reset open, V_CMI held, seven units floating
* ports: AVDD AVSS IBIAS VCMI IN OUT RST RST_B TRACK TRACK_B FLOAT
Xint avdd 0 ibias vcmi in out 0 avdd 0 avdd avdd integrator

* photodiode
Cpd in 0 25p

* The summing node has no DC path in integration. A large L from OUT holds the operating point
* at the reset level and is open at every frequency of the analysis (it is noiseless).
Lop out in 1e9
* The V_CMI hold node floats in integration, and its DC level would be set by junction leakage.
* A large L from VCMI to the internal hold node keeps it at the sampled 0.6 V for the operating
* point only; like Lop it is noiseless and open at every frequency of the analysis.
Lhold vcmi xint.vhold 1e9

* PGA in acquire: reset open, Cc connected, every unit's free plate on OUT
* ports: AVDD AVSS IBIAS VREF IN OUT RST RST_B CC CC_B U0..3_OUT(_B) U0..3_REF(_B)
Xpga avdd 0 ib_pga vref out pga_out 0 avdd avdd 0
+ avdd 0 avdd 0 avdd 0 avdd 0 0 avdd 0 avdd 0 avdd 0 avdd pga
* The PGA's summing node has no DC path in acquire either; a large L from its output holds it at
* VREF for the operating point only.
Lpga pga_out xpga.s 1e9
* three flash comparator inputs and wire; the S/H samples only after the window
Cload pga_out 0 80f
* range comparator input
Ccomp out 0 20f

* Held charge: the units' plate voltages weighted by their size (1, 1, 2 and 4 of 8) less the
* summing node, times the unit capacitance in fC per volt. The probe loads no node.
Bheld held 0 V = {1500*cmim} * (0.125*v(xpga.b0) + 0.125*v(xpga.b1) + 0.25*v(xpga.b2) + 0.5*v(xpga.b3) - v(xpga.s))

.control
* operating point: the summing node, OUT and the hold node at V_CMI
op
let op_err = abs(v(in) - 0.6) + abs(v(out) - 0.6) + abs(v(xint.vhold) - 0.6) + abs(v(pga_out) - v(vref))
let op_ok = 1
if op_err > 0.03
  echo "supply: the operating point is not the integration operating point"
  let op_ok = 0
end
* The transfer is written only at the integration operating point; the post script fails without it.
if op_ok = 1
  ac dec 20 10 10meg
  write supply.raw v(held)
end
.endc
.end
