# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner that
showed them.

## Integrator

- **DC gain of 75 dB at 0.6 V out** (stability, tt). The cascode sat at 0.25 V of Vds and the 2 um sinks were
  close to triode. Fixed with 4 um sinks, 3 um cascodes in weak inversion and fold nodes near 0.35 V.
- **Noise of 0.88 fC** (noise, tt, ideal bias current). Noise of the bias mirrors, multiplied by 16 and 12, reached
  the floating 2 pF hold node through the input device's gate capacitance. Fixed with smaller input devices, a
  20 uA PMOS reference, rppd source degeneration and a 3 pF capacitor on OUT.
- **Noise operating point wrong.** With the summing and hold nodes floating, OUT sat at 3.3 V and the hold node at
  0.37 V. Large inductors to IN and to the hold node now set the operating point only, and the deck prints no
  figure when the operating point is off.
- **Floating-plate leakage of 0.44 fC per window** (scratch leakage deck, fast). The 4 um PMOS unit switches had
  their n-well on AVDD. Fixed with 2 um PMOS in a well tied to OUT; the reset PMOS well also moved to OUT and the
  track PMOS well to VCMI.
- **Loop gain read 1 to 3.5 deg high.** The first method drove the non-inverting input, so the common-mode gain
  entered, and shared reference nodes coupled the instances. Replaced by an impedance-matrix method with separate
  sources for every instance.
- **DC gain driven from the hold node was 1.2 dB off** (common-mode gain times loop gain). Now driven by a current
  into IN.
- **Offset of 9 fC at gain 8** (demo at 0 pC, tt). The seven unit switches opened 8 ns after the PGA's reset
  release, while the integrator output still rang from it by a few mV through Cc, and each floating plate kept that
  error; seven plates over one unit made it 10 mV at the integrator output. Their own charge added 7.6 mV more. The
  sequencer now floats the units one cycle after the first CDS sample, and a 0.3 um dummy on each plate takes back
  the switch charge (float step within 0.2 mV at every corner on the integrator alone; 0.5 um dummies overshot to
  -5.2 mV).
- **Noise of 0.77 fC with the bias cell in place of an ideal 5 uA** (noise, tt). The bias cell's own noise reaches
  the OTA through its current mirrors. The row (1.0 fC) is met; the stretch (0.6 fC) is not.
- **Noise of 0.68 to 0.74 fC, of it 0.50 to 0.59 fC from the bias** (noise, held-charge reading, every corner; 0.69
  to 0.86 fC at the PGA output pin). The bias cell's noise, mirrored 24 times into the tail, moved the tail node.
  The non-inverting input's gate capacitance to the tail (its bulk is on the tail) carried it onto the floating
  2 pF hold node, which IN on 26.5 pF does not follow. We fixed it with a 10 pF hold capacitor (bias part
  0.08 fC), which with 9 pF on OUT gave 0.29 to 0.37 fC. A tail-gate filter would settle for tens of microseconds
  after power-up, and a 0.15 V sink degeneration cost 13 dB of gain at 0.6 V at the fast corner, so neither was
  used. The 9 pF on OUT was later cut to 1 pF (next entry).
- **DC gain of 80.4 dB at 0.6 V out at the fast corner** (integrator loops on the bias cell's 6.8 uA). The fold
  nodes rose to 0.43 V and left the NMOS cascode 15 mV above saturation. The 5 uA bench currents had hidden it. We
  fixed it with 60 kohm in the cascode bias, giving 86.6 dB.
- **Noise read at the PGA output pin** counted noise up to 1 GHz that the units do not hold when Cc opens (PGA
  0.38 fC against 0.10 fC held, tt). The bench now reads the held charge.
- **Late light read 10.8 % low and raised no OVR** (frames8 frame 9, tt). A 9 pF capacitor on the integrator output
  had narrowed the noise band, and with it the loop at gain 8, so a 1.2 pC pulse that ends 1.5 cycles before Cc
  opens had not settled (tau near 170 ns) and never crossed V_RC. Steady light hides this, since its lag is the
  same at both CDS samples. On the integrator alone the settling error after the pulse was 9.3 % with 9 pF,
  3.0 % with 3 pF and 1.35 % with 1 pF at tt (scratch late-pulse deck). The output capacitor is now 1 pF, which
  gives 1.87 % and OVR on frame 9, for 0.44 fC of noise at tt and 0.49 fC at the fast corner instead of 0.33 and
  0.36 fC.

- **Light in cycle 8 weighed 0.31 at gain 8, and steady light read 1.48 % low against light timed by LED**
  (cycle8, tt, the sequencer and PGA before the change below). The units floated at cycle 9, one cycle after the
  first CDS sample, so charge that arrived between the two stayed on the floating units at gain 1. In the cycle8
  deck 0.162 pC delivered in the last 230 ns of cycle 8 moved the PGA units' charge by 0.311, 0.325 and 0.293 of
  what the same charge moved after the float, at tt, slow and fast. Steady light read 370, 379 and 359 ns short
  of its window at gain 8 and 5.7 to 5.9 ns long in frames that end at gain 1, so over a 25 us window the two
  kinds of frame were 1.50, 1.54 and 1.46 % apart, where the plan had estimated 0.7 to 0.9 %. These are
  scratch runs of benches/cycle8.sp with float_cycle = 9 on a copy of the previous commit's PGA and sequencer.
- **The units now float on the edge of the first CDS sample, and the PGA delays its release** (first attempt,
  cycle8, tt). The sequencer sets int_float on the edge into cycle 8 with the PGA reset and the unit controls. In
  the PGA cell an inverter, 32 kohm of rppd, a 0.3 pF MIM and two inverters, sized as the integrator's float
  driver, delay the reset switch and its dummy, and a header and a footer (4 and 2 um) hold the unit switch
  drivers' release edges until the delayed release, so the units still move about 3 ns after the reset switch
  opens. Ten MOS were added to the PGA, none to the drawn integrator. With 32 kohm the release came only 0.49 ns
  after the float (8.82 against 8.33 ns after the bench edge, each where its switch's gate crosses 1.3 V), which
  left no margin for the shifters. Weight 1.000 (200 CPU s).
- **The cycle8 deck's first readings were wrong** (cycle8, tt, scratch). It first read the voltage across Cc,
  which also counts light from before the PGA's release, so frames that end at gain 1 read steady light 200 ns
  long; it now reads the PGA units' charge, which starts at the release. Its gain-1 runs also ramped FLOAT down
  over 1 us instead of 1 ns, from a missing point in the source.
- **Second attempt, 44 kohm** (cycle8 at tt, slow and fast). The release comes 2.88, 2.92 and 3.06 ns after the
  float (11.21, 11.75 and 11.09 ns after the bench edge), since both delays are an rppd into a MIM through the same
  kind of inverters and follow each other across the corners. The weight of cycle 8 at gain 8 is 1.0002, 0.99993
  and 0.99995. Frames that end at gain 1 read steady light 5.8, 6.0 and 5.6 ns long, within 0.03 % of a 25 us
  window, so the gap's charge, counted -7 times there, is too small to see beside the other terms. Frames that
  stay at gain 8 still read steady light 144, 153 and 133 ns short (0.57, 0.61 and 0.53 % of a window), and the
  split across the 3/4 boundary is 0.60, 0.63 and 0.55 % against the 0.2 % aimed at. That part is not the float
  timing but the gain-8 loop's lag: light still flowing at the second sample has part of its charge on the
  photodiode not yet integrated, about tau times the current, and the gain-8 loop's tau is several times the
  gain-1 loop's that the first sample sees. Light timed by LED has settled by then. The earlier note that steady
  light hides the lag holds only where both samples see the same loop, which at gain 8 they do not. The row
  cycle8_split stays pending with this reason. A longer gap lets the lag at the first sample grow towards the
  gain-8 one but multiplies the gap's charge by -7 in switching frames (about 0.03 % a ns of gap), so it does not
  help; the lag falls only with a faster gain-8 loop. The deck's seven runs of 3.7 us took 200 and 229 CPU s at
  tt in two runs (`signoff sim` under `/usr/bin/time`), on 252 MOS, 54 of them in the extracted integrator and 84
  in six level shifters; its iterations were not counted. The channel has 559 MOS now against 549.
- **Auto-ranged frames with the change** (autorange at tt, `signoff sim --at charge_pc=...`, one frame a run,
  against the same runs on a copy of commit 4908122). 0.162 pC read OUT 1.1378 V against 1.1409 V, a charge error
  of 0.33 % low against 0.68 % low (729 CPU s, 77,438 iterations). 2.592 pC, which switches to gain 1, read OUT
  1.1373 V against 1.1345 V, 0.27 % low against 0.06 % high (663 CPU s, 78,474 iterations). No range code
  changed. Of the 0.33 % that the switching frame moved, the float's 3 ns lead explains about 0.08 % (charge in
  the gap counted -7 times) and the release 9 ns later than before, which shortens the window, about 0.04 %; the
  rest, about 0.2 % or 1.8 mV at OUT, is an offset that the float brings into the first sample. In scratch dark
  runs of the cycle8 deck at tt the PGA units held -2.617 mV with the previous PGA and no float, -2.549 mV with
  the new PGA and no float, -2.565 mV with the float at cycle 9 and -1.544 mV with the float 3 ns before the
  release. So the PGA's own change moves its offset by 0.07 mV, while the float, 3 ns before the first sample,
  moves it by 1.0 mV; the integrator has had no time to settle from the float's edge when the PGA samples, so
  the switch charge does not cancel as the plan expected. A faster release inverter (8 um) and driving the
  reset dummy one inverter after the reset switch changed it by 0.001 and 0.2 mV. It is the same in every frame
  of a range, so trim's offset removes it; it was not traced further.
- **The noise bench took both CDS samples at gain 8** (noise, every corner). With the units floating just before
  the first sample, the charge they freeze is common to both samples and cancels, but the first sample then takes
  the summing node as the gain-1 loop left it, with several times the gain-8 loop's bandwidth, times the gain-8
  noise gain. The bench now runs .noise twice, at gain 8 for the held charge at the second sample and at gain 1
  for the first sample's quantity, and benches/measure/noise.tcl combines each device's two densities with the
  weight d1^2 + d2^2 - 2 d1 d2 cos(2 pi f T); the PGA's devices keep their gain-8 density at both samples. It
  prints the combined qn_fc, the old stationary estimate as qn_stationary_fc, and float_share_fc, the power
  between them. At tt the noise rose from 0.429 to 0.732 fC (kobalt_span) and from 0.421 to 0.722 fC (integrator
  configuration), a float share of 0.59 fC against the 0.35 fC aimed at; at slow 0.63 and 0.62 fC (share
  0.51), at fast 0.83 and 0.82 fC (share 0.68).
  The first-sample quantity takes each floating plate at OUT, 8 v(out) - 7 v(in). Above some 50 MHz the unit
  switches' resistance keeps the plates from following OUT, so it reads high there: at tt 0.14 of the 0.54 fC^2
  lie above 30 MHz, and without them the noise would be 0.63 fC and the share 0.48 fC. Between 100 kHz and
  10 MHz alone the combination holds 0.33 fC^2 against 0.15 fC^2 at gain 8, so a float just before the first
  sample does not remove the float's share, as the plan expected; it moves it from the frozen charge into the
  first sample.
- **The first-sample quantity first read 10.5 fC** (noise, tt, scratch). The 1e9 H inductors that hold the
  operating point resonated at a few Hz with the feedback units, differently at either gain, and the two
  samples' combination does not cancel what differs below 10 Hz. They are 1e13 H now (resonance below 0.1 Hz);
  the stationary estimate did not move (0.42937 fC at tt both ways).
- **Taking the first sample as the summing node times a gain measured at the hold node read 0.46 fC at tt**
  (noise, scratch, the same runs). On the extracted integrator a signal at the hold node gives v(out)/v(in) = 10.75
  at gain 8 and 2.89 at gain 1, against 17.66 and 3.09 on the schematic, while the OTA's own noise sees about
  the schematic's noise gain (the stationary estimates agree within 3 %). Scaled that way the first sample's
  density was 0.65 of the held charge's at low frequency, where the two must agree, so that reading was too low
  and was dropped. Why the hold node reaches OUT so differently on the extraction is not known (scratch AC
  runs of the noise deck with Cpd at 25 and 50 pF and either integrator netlist).

## Integrator layout

- **First DRC, 260 errors** (`signoff run signoff/integrator.toml --only drc`). The M2 to M4 via landing pads were
  0.29 um squares (0.084 um2 against 0.144), the 0.3 um dummy switches had too little Metal1, ThickGateOx ended
  0.2 um from the ptap bars, and the ntap bars of wells on different nets were 3.1 um apart against 3.2 (NBL.c).
  Fixed with landing pads 0.52 um long, larger Metal1 pads on single-finger devices, ThickGateOx over the ptap bars
  and 4.5 um between wells.
- **Resistor stubs met PMOS-row stubs** (the layout script's own spacing check). The gap is now set before each
  resistor.
- **Hold capacitor top plate open after the 10 pF change** (LVS, and DRC TM1.b). The cmim PCell insets its
  TopMetal1 by up to 0.47 um on large squares, so the bridge stopped short of one plate. The bridge now reaches
  2 um into both plates.
- **10 pF is above the largest MIM** (MIM.g, 5625 um2). The hold capacitor is two half-area squares in parallel,
  which LVS merges.
- **The extraction slows the benches.** Every finger of the layout is a transistor in the extraction (359 against 53
  in the schematic). One demo frame at tt took 877 CPU s on the extraction against 580 s on the schematic, and the
  stability bench ran past its 30-minute limit. We now merge the parallel fingers of each device into one
  instance with ng set to the finger count (`scripts/merge_fingers.py`, `make extraction`), which signoff accepts
  as the project's own extraction. It keeps every capacitor and resistor of signoff's extraction and holds 54 MOS.
  At tt the demo frame took 666 CPU s against 575 s on the schematic, and the stability bench 183 s against 154 s
  (`signoff sim` of each bench on each view, with other simulations running on the machine).
- **Every gain-8 frame read about 100 mV low with the integrator extracted** (clean-clone CI run of commit
  e41b586, the merged extraction in every bench of `signoff/kobalt_span.toml`). 0.162 pC read 94 % low at tt, and
  frames8's frames 0 to 4, 8 and 9 missed by 17 to 148 % with four wrong range codes, while every frame that ends
  at gain 1 stayed within 0.85 %. frames8 frame 0 at tt read OUT 2.256 V on the merged extraction, 2.257 V on
  signoff's own extraction with every finger (parasitics = "c"), 1.462 V on the merged netlist with its 622
  capacitors removed and 1.481 V on the schematic, so the finger merge is not the cause. The
  layout couples the unit switches' control lines into the floating plates and the summing node: close_b by 5.6 to
  6.2 fF to each of the seven plates, close by 2.1 fF, and float_rc by 8.0 fF to IN, some 60 fF in all that
  swing by the full supply when the units float. Their charge passes through the units into the summing node,
  where the frames show a shortfall of about 150 fC, and the schematic's dummy switches do not cancel it. The benches simulate the schematic again, and the layout has to shield or balance those lines,
  with a row on the float step in `signoff/integrator.toml`, before the extraction goes back (`signoff/pending`).
- **The control stubs ran beside the plate stubs.** The coupling of the previous entry came from the vertical stubs
  of the single-finger switches, not from the tracks. Each dummy's close_b stub ran some 36 um between its two
  plate stubs, 0.8 to 0.9 um from them, and each NMOS switch's close stub beside its plate stub, while float_rc had the
  tracks of IN and vhold beside it. The float controls now have the lowest tracks, so the NMOS gate stubs are
  about 9 um long, and close_b has a second track at the top for the PMOS gates. A grounded stub runs between each
  unit switch's gate stub and its plate stub, the delay capacitor sits above the float driver, the driver's PMOS
  devices sit clear of the unit switches, and an AVSS track lies between IN and OUT. In `signoff extract`, close_b
  went from 5.5 to 6.2 fF to 0.12 to 0.26 fF on each plate, close from 2.1 to 0.14 fF, float_rc from 8.0 to 0 fF
  on IN and from 12.0 to 0 fF on vhold, and IN to OUT from 35.1 to 5.4 fF. The new float_step bench
  (`signoff/integrator.toml`) reads -152.2 fC at tt on the old layout, and 3.02, 1.62 and 3.45 fC at tt, slow
  and fast on the new one, against 0.38, -0.21 and 0.01 fC on the schematic. frames8 frame 0 at tt, with the
  new merged extraction in a copy of `signoff/kobalt_span.toml`, read OUT 1.4809 V against 1.481 V on the
  schematic and 2.256 V on the old layout, with no code error and 2.86 % of charge error (688 CPU s).
- **What is left of the float step is the models' overlap, not the wiring.** Without any of the extraction's
  capacitors the float step still read 4.47 fC at tt, and 0.38 fC, the schematic's figure, once pre_layout was set
  back to 1 in a copy of that netlist (scratch runs of the float_step deck, not kept). Magic writes pre_layout=0,
  which drops part of the kit's gate overlap, most of it on the PMOS (lov 35 nm against 11 nm), so the
  dummies and PMOS switches cancel less of the NMOS switches' charge. The wiring that is left pulls the other
  way by about 1.5 fC.
- **The merged extraction reads 2 % more noise than Magic's fingers** (noise, tt: 0.431 fC against 0.423 fC, and
  0.441 fC on the schematic). We take it to come from the kit's PSP model, which treats a device of ng fingers
  differently from as many separate devices. On a lone 200/1 um PMOS, 20 separate fingers and one device with
  ng = 20 gave the same current and flicker noise, while the white drain noise was 0.3 % higher for the merged
  device in weak inversion and 10 % higher at 1.1 V of gate drive (a scratch ngspice deck, not kept). The
  schematic models its devices through ng as well, so the merged netlist is kept.
- **The swapped-input fault stopped the build once the extraction was simulated.** With only the layout swapped,
  `signoff extract` refused the layout against the schematic and the fault's build failed, which counts as no
  catch. The fault now swaps the inputs in the schematic and in the layout alike, so the two still match and the
  fault reaches the stability bench on either view.
- **OUT's wiring beside the floating plates added 54 fF to the gain-8 feedback** (float_step, tt: test step
  103.86 mV on the extraction against 107.60 mV on the schematic). At gain 8 the seven floating units reach IN
  through their own 1.5 pF, so any capacitance from OUT to a plate adds to the feedback. `signoff extract` gave
  59.1 fF from OUT to the seven plates and IN. OUT's bottom-plate lane ran 0.6 um beside the lanes of the units
  above and below the OUT unit for 134 and 97 um (16.2 and 13.7 fF), and in both switch rows the OUT stub of each
  unit switch stood 0.85 um from a plate stub of the next switch (about 4 fF a plate). We now run grounded lanes
  on both sides of OUT's lane and a grounded Metal5 frame along the OUT unit's other three sides. The unit
  switches alternate in direction, so that their OUT stubs stand in pairs and no plate stub has an OUT stub
  beside it, and the switch shields run on to the AVSS track between IN and OUT. Metal2 and Metal1 tabs from the
  PMOS shields lie under each plate stub and its jog, over the switches' well, which is on OUT. OUT's branch to
  its unit runs below the top plates' bridge, and the reset switches stay at the left end, where the IN track
  ends. In `signoff extract` each plate now has 0.57 to 0.87 fF to OUT (4.98 fF in all, from 4.2 to 16.2 fF
  each) and IN has 3.87 fF (from 5.44 fF), 8.86 fF in all. About 3 fF of OUT to IN is the unit's own top plate
  fringing onto its bottom plate, which every unit has (2.9 to 3.6 fF from each plate to IN). float_step
  (`signoff sim signoff/integrator.toml float_step --corner X`) reads a test step of 107.17, 118.82 and 97.547 mV
  at tt, slow and fast against 107.60, 119.31 and 97.904 mV on the schematic (0.40, 0.41 and 0.36 % low), and a
  float error of 3.09, 1.69 and 3.52 fC. In the whole channel with the merged extraction, the 0.162 pC autorange
  frame read 3.77 % off at tt and 3.18 % at fast on the old layout, and 0.68 % and 0.34 % on this one (`signoff
  sim` of autorange, one corner a run). The float step's positive offset now offsets part of the designed 0.9 %
  that a gain-8 frame loses in cycle 8, so these frames read closer than on the schematic (2.43 % at tt).
- **The first layout of those shields failed DRC** (`signoff run signoff/integrator.toml --only drc,lvs`). The
  lanes beside the OUT unit were 0.45 um from the 32.75 um bottom plates, where wide Metal5 needs 0.6 um (M5.f),
  and four Via1 cuts placed at a midpoint off the 5 nm grid came out 0.185 um wide (V1.a). The lanes now start
  0.6 um from the plates and the midpoint is snapped to the grid.

## Benches

- **Stability operating point solved three times**, about 60 s each with dynamic gmin stepping. The first AC
  analysis's operating point is now kept and checked, which leaves two solves. Level-shift inductors on the PGA
  and S/H summing nodes did not converge in 10 minutes, so the servo resistors stay.
- **The swapped-input fault gave no phase margin** (stability, every corner, clean-clone CI run of commit 6fb3ac4).
  With the OTA's inputs swapped the integrator loop latched, the operating-point check stopped the deck before it
  wrote loop.raw, and signoff read no value, which is no catch. The intended level is still an equilibrium of that
  loop, an unstable one, but ngspice did not find it: its first Newton iteration met a singular matrix, with or
  without .nodeset at the levels, and gmin stepping ended in the latched state. An integrator case that is off its
  level now gets OUT held there through 1 ohm and a 1e12 H inductor, and its loop gain is measured at that point
  if the hold current stands for less than 1 mV at the OTA input (23 uV with the fault). loop.tcl used to fail a
  loop gain that points backwards at its peak, and now reads it as 180 deg of lag. With the fault the row reads
  -108.0 to -107.3 deg over the three corners (the fault's own run of `signoff run --only faults`), and the
  product's margins did not move (72.69 deg at tt, `signoff sim` of the stability bench).
- **Shifter down delay had no edge to find**, because DOUT switches before OUT reaches AVDD/2. Both edges are now
  searched from the same instant, so the delay may be negative.

## PGA and S/H

- **Stability deck operating point failed with two or more cell instances.** 1e15 H inductors tied to internal
  nodes were the cause; replaced by large resistors, which the loop-gain arithmetic treats as part of the network.
- **Operating point failed again at the fast corner with 1 Gohm resistors.** Lowered to 10 Mohm on the PGA summing
  node and node A, and 1 Mohm in the S/H load's own loop; tt figures moved by 0.2 deg or less.
- **DC gain read 40 dB where hand arithmetic gave 65 dB.** Nested `define` functions in ngspice returned wrong
  values; every step is now an explicit `let`.
- **Crossover found at about 2 Hz.** A rising crossing near the servo pole was taken; the sweep starts at 10 Hz and
  the measure takes the first fall.
- **First PGA OTA had 63 to 67 dB of DC gain.** The bottom mirror was in triode (Vds 0.235 V against a Vdsat of
  0.29 V). Fixed with 0.35 V rppd drops, wider sinks and 2 um cascodes, giving 86 to 89 dB.
- **Settle reading took the acquired level after cycle 110**, where the opening unit switches' charge sits on the
  floating plates (27 mV at OUT) until they join VREF. The acquired level is now read before cycle 110.
- **Offset of 4.3 fC at gain 64 from the PGA's release** (demo at 0 pC, tt). In the whole channel the reset switch,
  the units leaving VREF and the units joining OUT switched on one clock edge, and the acquired output moved by
  2.9 mV. One 3 ns inverter on every unit-switch control inside the PGA now lets the reset open first; the output
  at 0 pC went from 33.6 mV to 1.2 mV above VREF (0.23 fC).
- **Reset-switch charge gave -14 mV at gain 8 with no charge** (settle, tt). A 5 um dummy device fixed it
  (+0.2 mV).
- **Fast-corner settle error of 0.027 %.** Junction leakage from PMOS wells at AVDD onto the summing node and node A
  drifted the output by 43 uV/us. The wells moved to VREF and the reset switch lost its NMOS, giving 0.0098 %.
- **S/H DC gain of 62.6 dB at the fast corner** (sinks at the triode edge). Fixed as in the PGA, 75 dB or more.
- **S/H switch delay of only about 1 ns.** L = 3 um inverters give 2.4 and 3.9 ns, so the summing node is isolated
  before any plate moves.

- **Swing of 0.56 % at the fast corner** (swing, fast). At cycle 111 the S/H input switch joins its 2 pF, still at
  the last held level, to the PGA output. At gain 1 the summing node follows OUT through all four units while Cc
  floats. In a PGA and S/H deck it rose 0.77 V above VREF and forward-biased the reset switch's p+ junctions, whose
  well sits on VREF, so the summing node lost charge, and a 12 pC frame after a 3 pC one read 6 mV high at OUT. A
  50 kohm rppd in the S/H input spreads the charge over 100 ns, which keeps the summing node within 0.15 V of VREF.
  With half-size dummies on the Cc switch as well, swing read 0.11 % at fast and 0.17 % at tt and slow (swing runs
  of a scratch configuration with a 60-minute limit, before the integrator's 1 pF output capacitor). A leading
  0 pC frame read the same OUT as the first one, so the first frame after power-up was not the cause.

- **PGA phase margin of 35.6 deg at x1 after the S/H input resistor** (stability, every corner, clean-clone CI
  run of commit 6fb3ac4). The 50 kohm resistor hides the S/H's 2 pF, which had been the PGA's output load, so the
  amplify loop at x1 crossed at 92 MHz instead of 25 MHz, where the folding poles take the margin. The PGA now has
  its own 2 pF output capacitor (COUT) in place of the load it lost. With it, `signoff sim` at one corner each gave
  80.1 deg at x1 at tt (stability), 0.0119 % settling at fast (settle), 0.035 % swing at fast (swing), 2.48 %
  untrimmed error at slow and 0.162 pC (autorange), and 2.18 % for frames8's late pulse at tt.

## Bias, ladder, comparator, level shifters

- **Comparator hysteresis.** A NAND SR latch sat directly on the StrongARM outputs and loaded them unequally, so
  decisions 1 mV either side of the threshold repeated the previous result (21 wrong at tt). Fixed with equal
  inverters on both latch outputs and a NOR SR latch; the preamp loads rose from 200 to 300 kohm and the latch pair
  was halved to cut kickback.
- **Bias current 5.5 times too high.** The first 40 um resistor (10.5 kohm) gave 27.6 uA per output; 110 um gives
  5.0 uA at tt.
- **A latch whose nodes were the outputs moved OUT by -4.4 to -5.7 mV** (copies of the demo run at 2.592 pC, tt,
  against the 14-MOS shifter). The 6-MOS cell (input inverter and a latch driving OUT and OUT_B) cut the frame from
  509 to 321 CPU s, but a latch PMOS has to lose against an NMOS with 1.08 V of gate drive, so the rising outputs
  took 0.3 to 0.7 ns into 30 fF instead of 0.14 ns. The PGA's reset, the unit switches and the S/H switch then
  left different charge. Not used.
- **One inverter on each latch node moved OUT by +8.0 mV** (same run). The rising output then leads the falling
  one, which reverses which half of each transmission gate opens last. Not used.
- **A 6-MOS shifter with core-device input inverter stopped in the supply ramp** (same run, 20 um latch NMOS,
  1 um input PMOS). The transient stopped with "timestep too small" at 36.7 ns, while AVDD was at 1.2 V. Other
  sizes of the same cell ran through, so that size was dropped.
- **The 8-MOS shifter with an HV input inverter moved OUT by -3.1 mV** (same run). With 1.08 V of drive the HV PMOS
  delays and softens INB, so OUT fell 1 ns later and nearly three times slower than with core devices. A core-device
  input inverter brought OUT to 1.35 mV below the 14-MOS cell's (signoff demo at 2.592 pC, tt: 1.134499 V against
  1.135847 V, the same range code). Stronger latch and inverter devices gained less than 0.25 mV in copies of the
  run, and a slower OUT_B inverter, which delays OUT_B's rising edge as the old buffers did, lost 0.3 to 1 mV. In a
  copy with the same sizes drawn as single fingers, most of the difference came when the unit switches opened
  (0.6 mV) and when the S/H held (0.3 mV). Since the cells are drawn in HV devices only, the input inverter was
  then made HV and 10 um wide, to switch the 50 um latch NMOS in about 1 ns. With it the demo read 1.1334 V, 2.4 mV
  below the 14-MOS cell's, range 5 (signoff demo at tt, integrator as schematic). That shift is an offset of
  0.2 % FS in the frame's charge injection and not a failure of any row, and OUT_B comes from an inverter on OUT,
  so that OUT falls before OUT_B rises, as with the old two-stage buffers.

## Whole channel

- **Control ports shorted to their own level-shifted copies.** In `kobalt_span_analog` the port INT_FLOAT and the
  level shifter's output int_float were one net, since ngspice ignores case, so the integrator never floated its
  units. The level-shifted nets are now named sw_*.
- **No operating point for the whole channel.** Gmin and source stepping failed with NaN on VREF and IN. The
  whole-circuit decks now ramp AVDD, DVDD and VREF from 0 V in 1 us and start the transient from 0 V (`tran uic`),
  as the chip powers up, with RST_N low until 1.5 us and the first START at 4 us.
- **Transient stopped with "timestep too small" at clock edges** (autorange, overrange and swing at tt and slow).
  The sequencer in d_cosim cannot step back in time, so every clock event must land on an accepted analog time
  point. With a largest step of 10 ns or more, an analog bench clock seen through a bridge, or a few fF less on
  the comparator's latch nodes, the run stopped within a few microseconds. The decks now clock the sequencer from
  a digital oscillator that also drives the CLK pin through a bridge with 1 ns edges, keep the largest step at
  5 ns, ramp the supplies in 100 ns, and the comparator has wire-load estimates on its latch and SR nodes.
- **A whole-circuit frame took 8 CPU minutes at reltol 1e-4** (demo, tt). Device evaluation took 80 % of the time.
  reltol 1e-3 with abstol 1e-10 and chgtol 1e-13 halves the time points and reads the output within 10 uV of the
  tight run.
- **The swapped-input fault ran the stability bench for 30 minutes** at the fast corner, in ngspice's transient
  fallback for the operating point. The bench now limits that fallback to 1 us.
- **frames8's deadline frame stopped switching** (frames8, tt). With the units floating one cycle later, 1.19 pC
  crossed V_RC after cycle 99 and read range 3 with OVR. The frame now holds 1.22 pC, which crosses near cycle 98.
- **Stability operating point did not converge with the bias cell** (stability, fast). With one bias cell feeding
  each of the 40 instances, gmin and source stepping failed and the transient fallback ran past 8 minutes. The bench
  went back to 5 uA bench currents for each instance, which is listed as an open item, and the fallback is cut to
  1 us.

- **A frame still costs about 10 CPU minutes** (demo at 2.592 pC, tt, 580 CPU s on the 8-core machine of the CI
  run). The run has 18,200 time points. About 35 fall on each rising and 45 on each falling clock edge, where the
  comparators and the clock shifter switch, and the 5 ns limit on the step makes up about a third between the
  edges. Each point costs about 32 ms, almost all of it in evaluating the 546 MOS devices. We tried these settings
  on copies of the same run, with OUT compared against the run with the decks' settings (1.13165 V):

  | Setting | CPU s | OUT |
  |---|---|---|
  | xtrtol 3 | 502 | +244 uV |
  | xtrtol 5 | 352 | +1.07 mV |
  | xtrtol 7, trap | 346 | +3.6 mV |
  | xtrtol 7, gear | | stopped at 1.9 us, timestep too small on vref |
  | largest step 10 ns, xtrtol 7, trap | | stopped at 8.25 us |
  | largest step 20 ns | 535 | +10 uV, with 30 % more rejected points |
  | largest step 20 ns, xtrtol 3 or 5 | | stopped in the supply ramp |
  | trap | 572 | +130 uV |
  | KLU | 571 | 0 |
  | power-up of 2 us instead of 4 us | 531 | -1.2 mV |

  None of them makes the frame 3 times cheaper within 50 uV, so the decks keep their settings. CPU times of runs
  made side by side with other simulations vary by about 15 %.

  The device count points further. The same demo frame, with the integrator's merged extraction, took 672 CPU s,
  and 329 s once the fifteen level_up cells (210 of the MOS) were replaced by ideal sources with resistive outputs
  in a copy of the run. That copy is no design, since its edges and delays are not the shifters', but it shows
  that half of a frame's time goes into the shifters. A level shifter with fewer devices and softer internal edges
  is the next lever for the frame's cost (`signoff/pending`, ci_time).

- **The 8-MOS level shifter cut the frame by a quarter, not by half** (signoff demo at 2.592 pC, tt). With a
  core-device input inverter the frame took 409 CPU s against 531 and 604 s for two runs of the 14-MOS cell on the
  same machine under other loads, with 18,048 time points against 18,195 and 456 MOS against 546. With the HV input
  inverter that the cell keeps, autorange at 0.162 pC and tt took 68,900 Newton iterations against 77,300 with the
  14-MOS cell (`signoff sim`, ngspice's rusage).
- **The 8-MOS level shifter stopped three slow-corner runs** (clean-clone CI run of commit bebeba8, stopped by hand
  after 31 minutes). autorange at 9.6 and 5.184 pC and swing stopped with "timestep too small" 2.8 ns after a falling
  clock edge, at 10.4, 24.9 and 31.1 us, where the comparators latch on the shifted clock. The tt and fast runs and
  autorange at slow at 0.162 and 2.592 pC ran through. Its latch pulls OUT down with a 50 um NMOS and no buffer, so
  the clock's edges are sharper than the old cell's. The channel went back to the 14-MOS cell, which ran every corner
  in the CI runs before, and the frame's cost stays where it was (`signoff/pending`, ci_time). In copies of the run with only the clock shifter changed, a cell
  with one inverter on each latch node gave 16,114 points and one with a 40 um latch driving its outputs directly gave
  18,229, with OUT within 0.14 mV in both. The clock shifter's edges thus account for about a tenth of the points. The
  rest were not broken down further.

- **The swapped-input fault met an extraction out of step with its schematic** (clean-clone CI run of commit
  286dd67). The fault's build step was still `make netlists`, from the time when the whole-channel benches simulated
  the integrator's schematic. The patched schematic then met the unpatched extraction, signoff refused the pair
  ("nets wired differently: foldl, foldr"), the stability rows had no value and the fault counted as not caught.
  The build step is now `make netlists extraction`. `signoff run signoff/kobalt_span.toml --only faults` then read
  -108.4 to -107.7 deg for the patched integrator's loop, and was stopped in its clean comparison run.

- **Mismatch sample 4 stopped in the supply ramp** (autorange, tt, all four charges, clean-clone CI run of commit
  c3ad009). The transient stopped with "timestep too small" at 37.6 ns, while AVDD ramps from 0 V in 100 ns, so
  the two mismatch rows had no figure. The same sample ran in the CI runs of 6fb3ac4 and e41b586, whose netlists
  differed, so it drew other mismatch. In a copy of the run cut to 200 ns, a 200 ns supply ramp, a 1 ns largest
  step or reltol 1e-4 each got past the ramp. The supplies and VREF now ramp in 200 ns (benches/channel.inc). With
  that and the merged extraction in the benches, `signoff sim` of autorange at tt and 0.162 pC ran all five samples
  through their frames (69.15 to 69.44 % FS, 3.56 to 3.96 % error, 57 CPU minutes for the six runs).

## Flash clock, pulsed light and supply rejection

- **The flash comparators latched on every falling edge.** Their kickback moved the PGA output by 2.05 mV at each
  falling edge of amplify and left OUT 1.2 mV low (signoff demo at 2.592 pC, tt). They now latch once a frame, on a
  clock that an 8-MOS gate (xschem/clock_gate.sch) makes from the shifted clock and the inverted Cc and
  integrator-reset controls. The same demo, old and new side by side on one machine:

  | Circuit | OUT | Range | MOS | Newton iterations | Time points | CPU s |
  |---|---|---|---|---|---|---|
  | flash on every falling edge | 1.134457 V | 5 | 549 | 78,168 | 22,157 | 522.1 |
  | flash gated to cycle 108 | 1.135671 V | 5 | 557 | 78,346 | 22,317 | 523.4 |

  OUT rose by 1.21 mV (0.10 % FS), and the kick in amplify fell to 0.01 mV. In the demo's waveforms at tt, slow and
  fast (flash_clock_waves.txt) the gated clock rises once in the run, in cycle 108. At the edge that starts cycle
  108 the shifted clock falls through AVDD/2 1.38 ns (tt), 1.87 ns (slow) and 1.31 ns (fast) before the inverted Cc
  control rises, and the gated clock stays under 1 mV. About 1 ns of that lead is the bench's, whose sequencer
  clock follows the CLK pin by 1 ns, and the rest is the shifter's, whose OUT_B rises later than it falls. At the edge that starts cycle 109 the clock and the inverted reset control both
  fall, and the gated clock falls once. The flash outputs change 4 ns after the falling edge in cycle 108, 121 ns
  before the sequencer samples them, and at slow two of them changed from the state they held before. The frame got no cheaper: the range
  comparator still latches on every falling edge of the shifted clock, and that clock's shifter sets most of the
  points at each edge.
- **A lossless line for the LED's 500 ns stopped the pulsed frame in the power-up** (pulsed, tt). ngspice stopped
  with "timestep too small" at 71.6 ns, while the supplies ramped and LED was still low, after 81 time points. A copy
  of the run with the line replaced by a resistor got past 1 us. The bench now delays the LED pin as logic, through a
  bridge and a 499 ns buffer, and brings it back through bridges with 30 ns and 100 ns edges. That frame ran
  through: range 0, 0.98 % high, 557 MOS, 77,152 Newton iterations, 22,148 time points and 723 CPU s with other
  runs on the machine.
- **The first low band of the supply measurement was too wide** (supply, tt and slow). From 300 Hz to 3 kHz the
  transfer's imaginary part reached 1.05 % of its real part at 2.8 kHz at tt and 1.09 % at slow, from the
  integrator's finite bandwidth, and the measurement refused it as not flat. The band is now 300 Hz to 1 kHz, where
  the imaginary part stays under 0.5 % and the real part within 0.03 % at the three corners.

## Level shifters and clock path

The frame's cost was cut through its device count and the points at each clock edge. All figures of this
section come from the demo frame at 2.592 pC and tt. Copies of the demo deck cut at 6.5 us hold the power-up and
the first ten cycles of the frame, 40 clock edges. The current circuit gave 14,120 Newton iterations and 3,878
points there with 549 MOS, and one with an ideal clock shifter (a B source behind 500 ohm) gave 11,673 and 3,396
with 535 MOS. The CPU times of these copies moved by up to 30 % with the other runs on the machine, so they
are compared by iterations and devices, and only the whole frames by CPU time.

- **The 8-MOS level_up on the clock still costs points.** In the cut copy it gave 12,888 iterations against
  14,120, but with the 8-MOS cell on all fifteen shifters and the comparator change below, a copy of the same
  deck at the slow corner and 9.6 pC, cut at 11 us, took 43,920 iterations against 23,603 for the current
  circuit (7.2 a point against 3.6). The channel therefore keeps level_up off the clock.
- **Each buffer stage on the clock shifter adds points.** With the 8-MOS cell on the fourteen controls, the
  comparator's bias units drawn with m (MB1 with m=5, MT1 with m=3, 31 MOS a comparator) and the 14-MOS cell on
  the clock, the cut copy took 13,781 iterations and 3,832 points with 441 MOS. A clock cell of the 8-MOS kind
  with a 3 and 1.5 um OUT_B inverter took 12,048 and 3,666 (435 MOS), and one whose latch node drives the
  comparator clocks without a buffer took 11,022 and 3,301 (20 and 3 um latch devices) or 11,449 and 3,498
  (50 and 4 um, as in level_up, so that the NMOS wins at every corner). Wider input inverters (6 and 3 um) or a
  stronger X latch side (8 and 0.6 um) each added 2 to 3 %.
- **Attempt 1: 8-MOS level_up on the controls, a 6-MOS clock shifter, comparator bias units with m.** 433 MOS,
  61,974 iterations and 19,960 points against 549, 78,168 and 22,157. The frame took 428.6 CPU s against 651.6 s
  for the current circuit, side by side (user plus system time of `signoff sim`), 65.8 %. OUT read 1.13207 V
  against 1.13446 V, 2.39 mV lower, the shift that the 8-MOS cell gave before, range 5 in both.
- **Attempt 2: the clock shifter's input inverter removed.** The X side of the clock latch is pulled down by an
  NMOS with its gate on DVDD and its source on IN, so that X falls with the clock edge itself. IN then sinks the
  charge of X, about 15 fF, and the CLK pin carries the 50 um gate of the OUT_B side. 431 MOS, 60,389 iterations
  and 19,528 points. The frame took 386.1 CPU s against 638.3 s, side by side, 60.5 %. OUT read 1.13215 V, 2.31 mV
  below the current circuit's 1.13446 V, range 5. The copy cut at 11 us at the slow corner took 19,824
  iterations against 23,603.
- **A level_up with its strong side driven from IN did not switch back.** The same trick on the OUT side of the
  8-MOS cell (6 MOS) would have saved 28 MOS, but there the NMOS must win against the fully-on 4 um PMOS. Its
  current flowed into IN through the sequencer's 1 kohm, held IN at 0.34 V, and OUT stayed at 2.8 V after the
  control fell. The frame read OUT 2.046 V (copy of the demo deck, 62,176 iterations, 403 MOS). With the latch
  node on OUT_B instead, OUT_B would lead OUT on every edge, the order that moved OUT by 8 mV before. Not used.
- **Attempt 3: the comparator's outputs taken from its SR latch nodes.** Only OUT_B leaves the channel's
  comparators, through a level_down, and the two output inverters only buffered the latch. Without them a
  comparator has 27 MOS, and the comparator bench read no wrong decision at tt, slow and fast, with delays of
  0.83, 1.01 and 0.79 ns against 0.77, 0.93 and 0.74 ns with the inverters in attempt 2. 415 MOS, 60,207 iterations and
  19,448 points. The frame took 364.1 CPU s against 622.8 s for the current circuit, side by side, 58.5 %, and
  OUT read 1.13208 V, 2.38 mV below the current circuit's 1.13446 V, range 5. This is the channel's circuit.
  With it, `signoff sim` of autorange ran through at slow and 9.6 pC (range 7, 74.30 % FS, 60,855 iterations),
  at fast and 0.162 pC (range 0, 65.62 % FS, 58,992 iterations) and in mismatch samples 1 to 4 at tt and
  2.592 pC (range 5, 72.22 to 72.25 % FS, sample 4 past the supply ramp), and float_step of the integrator
  configuration read 3.09, 1.69 and 3.52 fC at tt, slow and fast against 3.09, 1.69 and 3.52 fC before.
  Half of the frame, the goal, is not reached. In one printed cycle of a cut copy, about 30 points remain at
  each clock edge, from the bench's 1 ns clock ramp, the comparators' precharge and decision and the step
  growing back to 5 ns, and about 25 points of 5 ns between the edges.

- **The 8-MOS level_up on the controls stopped a slow-corner frame again.** With the flash clock gate and the
  float before the first CDS sample merged in, autorange at slow and 5.184 pC stopped with "timestep too small"
  at 21.376 us, 1.4 ns after a falling clock edge, with trouble at the bias cell's node po1, the failure that the
  8-MOS cell gave before. swing at slow ran through (0.0096 %, 170,150 iterations). The demo frame of that
  circuit (433 MOS) took 408.3 CPU s against 640.6 s for the circuit of commit 4908122, side by side, 63.7 %.
  The controls went back to the 14-MOS level_up, and the clock keeps level_up_clock and the comparators their
  27 MOS. With that, autorange at slow ran through at 9.6 and 5.184 pC (437 and 439 CPU s) and the demo frame took
  433.8 CPU s, in a batch with five other runs, not side by side with the old circuit.
- **The 14-MOS controls stopped a slow-corner frame as well.** The same circuit with the controls back on the
  14-MOS level_up stopped autorange at slow and 2.592 pC with "timestep too small" at 9.876 us, again 1.4 ns
  after a falling clock edge and again at the bias cell's node PO1, while 0.162, 5.184 and 9.6 pC ran through. So
  the control shifters were not the cause. PO1 to PO4, the nodes between each bias output mirror and its cascode,
  had no wiring capacitance in the schematic, only the devices' own. Copies of the run at slow with 2.592 and
  5.184 pC ran through with each of: the former comparator (with its output inverters), the flash comparators on
  the ungated clock, and a 5 fF wire-load estimate on PO1 to PO4 (569 and 571 CPU s, with ten runs on eight
  cores). A clean-clone CI run with the estimates on PO1 to PO4 then stopped swing at slow in its second frame, at
  43.126 us, once more 1.4 ns after a falling clock edge ("cause unrecorded"), while the other runs that had ended
  by then ran through. So each change only moved the stop from one frame to another. Every stop of the cheaper
  circuits came at the comparators' clock edge at the slow corner (1.4 ns after CLK falls with level_up_clock,
  whose delay there is 1.47 ns, and 2.8 ns with the 14-MOS clock shifter before), and the cause was not found in
  the time we had. The channel went back to the shifters, clock shifter and comparators of commit 4908122, with
  which the clean-clone CI run of commit 286dd67 ran through every frame, and the frame's cost stays open
  (`signoff/pending`, ci_time).
- **frames8 frame 7 stopped at tt with the former shifters and comparators.** The clean-clone CI run of commit
  5aaf5dc (the float before the first CDS sample, the gated flash clock, the LED output and the shifters and
  comparators of commit 4908122) stopped frames8 frame 7 at tt with "timestep too small" at 14.250 us, 0.4 ns
  after a rising clock edge ("cause unrecorded"). Every other run of that CI ran through, swing at slow among
  them, and crossings and the integrator passed. The run took 95 minutes and 40,760 CPU s (user plus system).
  So the stops at clock edges are not the cheaper cells' alone; any change to the channel moves them from one
  frame to another, and the channel cannot land until the whole-circuit frames run through robustly.

## Whole-channel frames at clock edges

- **A stopped frame leaves NaN behind after one failed Newton attempt.** frames8 frame 7 at tt (commit 5ccbb9b)
  stops at the same point on every run: the last point is accepted at 14.2504158 us, 0.42 ns into a rising clock
  edge, with CLK at 0.497 V where the clock's level shifter flips. The next step, 0.554 ns, fails, and every retry
  at an eighth of the step fails too, down to 5e-20 s ("cause unrecorded"). We followed the steps through
  ngspice's shared library with its synchronisation callback: the cuts are exact factors of 8, so each retry is a
  Newton failure, not a truncation-error rejection. A `show` of the circuit at the first retry gave NaN currents in
  every capacitor connected to the channel and finite ones only in the floating integrator units. ngspice starts
  each retry from the last iterate, and the kit's compact models (PSP and the rppd model, loaded through OSDI)
  have no limiting and no predictor of their own, so once a failed attempt has left NaN in the solution, no
  smaller step recovers. Options changed in the run after the first failure (itl4 up to 500, reltol 1e-2, vntol
  1e-4, abstol 1e-6, the XSPICE input limit) left the stop unchanged; a check with itl4 at 2 showed that such
  changes do not reach a running transient, so these runs tell nothing either way. What puts the NaN into the
  first failed attempt was not found.
- **Runs that changed the setting from the start** (same deck, 14.26 us): method=trap, maxord=1 (887 CPU s against
  about 290 s) and reltol 1e-4 (625 CPU s) ran past the stop, and so did the XSPICE input limit set out of reach
  (convstep and convabsstep at 1000), whose trajectory departs from the plain run's at the reset release at 1.5 us,
  where the limit was in use. itl4 at 30 or 100 and newtrunc ran the plain trajectory to the same stop. Since every
  change moves every later step, a run that passes only shows that the stop moved.
- **The input limit out of reach did not save the cheaper cells.** With the same setting, the circuit of commit
  c781b89 (8-MOS level_up on the controls, level_up_clock, 27-MOS comparators) stopped autorange at slow and
  5.184 pC at 21.3764 us as before, now with trouble at node VREF. The channel therefore keeps the shifters and
  comparators of commit 4908122. With the setting in benches/channel.inc, `signoff sim` of the channel with the
  float before the first CDS sample and the gated flash clock ran through frames8 frames 3 and 7 at tt, autorange
  at slow (2.592 and 9.6 pC) and at fast (0.162 pC), and pulsed at tt.
- **The clean-clone CI run of commit adeb575 ran every frame through.** With the setting in the harness, all 48
  whole-circuit runs (autorange at three corners and in five mismatch samples, frames8, swing, overrange and pulsed)
  ran through, in 96 minutes and 700.6 CPU minutes. That shows that these decks run, not that the stop is gone: a
  later change of the channel moves every step again.

## Model, characterisation and trim

- **Forced gain-1 frames took the offset of a frame that switches.** The first characterisation had one offset at
  gain 1, from dark frames that float and reconnect at cycle 9, and the model gave it to forced gain-1 frames too,
  whose units never float. Through the acquisition line their acquired level then sat 1.1 mV away from the
  circuit's at tt, which PGA gain 8 makes 9 mV at OUT in range 4, and the trim bench read 1.03 % at tt, 3.6 V and
  85 C. The characterisation now has a dark frame at forced gain 1, and int_offset1_forced is taken from its
  acquired level. The trim bench then read 0.56 % there. Against the swing bench's forced range-7 transistor frames
  of the clean-clone CI run of commit adeb575 (0, 3 and 12 pC), the model now reads within 0.93 mV at tt, slow and
  fast.
- **The acquisition fit passed its residual bound at slow, 2.7 V and 85 C** (1.009 mV rms against 1 mV) on the
  first run at that supply and temperature. The steady-light frame sits 2.6 to 3.5 mV off the line, since its step
  is read while the integrator output ramps, and the other frames lie within 0.9 mV of it. The fit keeps that
  frame, with which the model agrees best, and the check now holds the settled frames to 0.5 mV rms on a line of
  their own (0.16 to 0.34 mV at the corners) and the steady-light frame to 5 mV.
- **Characterisation runs stopped with "timestep too small" away from the three corners.** The trim rows
  characterise at the corners' processes at 2.7 and 3.6 V, -40 and 85 C and at 3.3 V and 25 C. Of the ten such
  conditions beyond the corners that we ran, five stopped at node vref, in the supply ramp or where the controls
  take their reset state (0.17 to 2.15 us), which would fail the trim rows there. No single power-up ran through at
  all of them, and fast at 3.6 V and -40 C also stopped at the first frame's float (6.006 us) with two others. The
  script now repeats a run that stops with the next of six ways of starting it, three of which add a
  1 Tohm shunt at every node or a relative tolerance of 1e-4. Only a run that goes through gives parameters. The
  shunt ran through at fast, 3.3 V and 25 C, and the tighter tolerance at fast, 3.6 V and -40 C (both as decks). A
  50 ns largest step, which would have cut the time points, stopped six of eight runs.
- **The characterisation costs four times its plan.** It takes 230 to 235 CPU s a corner with seven other runs
  beside it (182 to 195 s with fewer) against the 60 s planned, and a repeated run adds its share. The level
  shifters of the PGA units can't be left out: driven directly, their switches moved the gain-64 frame by 4 to 5 mV
  at slow and fast. It runs 42 times in each CI run (`signoff/pending`, model_characterise_cpu and ci_time).
- **The trim row is missed with light timed by LED.** After a trim on steady light at 3.3 V and 25 C, boundary
  frames of LED-timed light read 0.56 % apart across the 3/4 boundary at tt, 3.6 V and 85 C and 0.61 % at slow,
  2.7 V and -40 C, where steady light alone reads 0.08 and 0.22 %. The model carries the circuit's lag: the gain-8
  loop leaves int_lag8 - int_lag1 (124 to 146 ns) of steady current on the photodiode at the second sample, so
  steady light reads about 0.55 % low in ranges 0 to 3 and the trim takes that into their slopes. This is the
  cycle8_split of the integrator section, and the row stays in `signoff/pending`.
- **Auto-ranged frames of ranges 4 to 7 keep an offset after trim.** `make transfer` on commit ce3cd35 read them
  about 1.1 % low at the bottom of range 4 at every corner, falling as the charge grows (doc/transfer.md). The
  trim is fitted on forced frames, whose units never float, and an auto-ranged frame there floats and reconnects
  its units: their dark steps differ by 1.1 mV at tt at the integrator, about 13 fC. No row reads it, since the
  trim row compares forced frames. We have not tried a trim that also takes auto-ranged dark frames, and the
  datasheet must state the offset until one is built.
