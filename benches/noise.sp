integrator input-referred charge noise at gain 64

* This is an estimate from .noise through the CDS transfer: ngspice has no periodic noise
* analysis, so the output noise PSD at the integration operating point is weighted by
* |2 sin(pi f T)|^2 with T = 25 us (the two CDS samples are 100 cycles of 4 MHz apart),
* integrated, and referred to the input by the unit capacitance, 1.5 pF times cmim.
* Gain 64 is the integrator at gain 8 (unit 0 only) with the PGA at x8. The noise is read at the
* PGA output in acquire, whose gain is -1 (Cc over the four units), so the PGA's own noise up to the
* second CDS sample is included. Its noise in amplify and the S/H's, referred to the input, are
* 64 times smaller and are not included.

.options sparse
.csparam unit_cap = {1.5e-12*cmim}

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

.control
* operating point: the summing node, OUT and the hold node at V_CMI
op
let op_err = abs(v(in) - 0.6) + abs(v(out) - 0.6) + abs(v(xint.vhold) - 0.6) + abs(v(pga_out) - v(vref))
let op_ok = 1
if op_err > 0.03
  echo "noise: the operating point is not the integration operating point"
  let op_ok = 0
end
set noise_op_ok = $&op_ok
noise v(pga_out) vcmi dec 400 1 1g 1
setplot noise1
let f = real(frequency)
let n = length(f)
let df = f * 0
let k = 1
while k < n
  let df[k] = f[k] - f[k - 1]
  let k = k + 1
end
* CDS weight with T = 25 us; above 1 MHz it oscillates faster than the grid and is replaced by
* its mean, 2
let above = f gt 1e6
let weight = 4 * sin(pi * f * 25e-6) ^ 2 * (1 - above) + 2 * above
let qn_fc = sqrt(mean(onoise_spectrum ^ 2 * weight * df) * n) * unit_cap * 1e15
if $noise_op_ok = 1
  echo "qn_fc = $&qn_fc"
end
* Noise check: the same integral for one rppd (a sink degeneration resistor) and for the closed
* Cc switch of the PGA; both must come out positive and plausible.
let q_rppd = sqrt(mean(onoise_n.xint.xrn1.nr1 ^ 2 * weight * df) * n) * unit_cap * 1e15
let q_switch = sqrt(mean(onoise_n.xpga.xmscp.nsg13_hv_pmos ^ 2 * weight * df) * n) * unit_cap * 1e15
echo "qn_rppd_rn1_fc = $&q_rppd"
echo "qn_switch_cc_fc = $&q_switch"
.endc
.end
