Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by working concrete cases through it by hand.
Each finding below gives the failing case, its severity, the fix in the design and the bench, row or test that
exercises it. Rows are those of ``signoff/kobalt_span.toml``; "check" is the own test run by ``make check``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Switched-out PGA units joined to the summing node cancel their own charge, so the PGA never amplifies
       (0.135 pC acquired at 0.09 FS stayed there at "x8").
     - blocks autorange, function, settle
     - Classic scheme: in reset every unit sits between the summing node and VREF, and switched-out units
       return to the VREF pin, which is decoupled on chip (10 pF inside the PGA cell) and never a held copy.
     - autorange and frames8 (every PGA gain), settle
   * - 2
     - After a range switch, charge held at the first CDS sample counted -7 times (9.6 pC read 8.93 pC with
       the current starting 1 us early).
     - blocks function, frames8, trim, agree
     - The integrator reset is released with all eight units in feedback. Seven units float on the edge of the
       first CDS sample, about 3 ns ahead of the PGA's release (finding 19), and reconnect on a decision. Only
       charge in those 3 ns counts -7 times, in frames that switch to gain 1.
     - autorange and frames8 feed the photocurrent from 1 us before each window; frames8 frame 8 (range 4 after a
       switch near cycle 99); checks "integrator released at 7 with all units" and "units float on the edge of
       the first CDS sample, only at gain 8"; row cycle8_order; row agree (9.6 and 2.592 pC switch to gain 1)
   * - 3
     - Cc opening and the integrator reset on the same edge: 1 ns of overlap moves a 12 pC reading by 11 %.
     - blocks swing, autorange, agree
     - The integrator reset starts at cycle 109, one cycle after Cc opens at 108.
     - check "Cc opens at 108 before the integrator reset"; swing and function rows
   * - 4
     - A range switch late in the window had one cycle to settle (0.918 pC crossing at cycle 105 read 9.5 % off).
     - costs function accuracy
     - Decisions are acted on only up to cycle 99, and reconnect within two cycles, which leaves 1.75 us.
     - check "decision at 99 acted on at 101" and "decision at 100 is not acted on"; frames8 frame 8
   * - 5
     - 12 pC went over full scale with the smallest MIM density (111 % FS at the slow corner with 9 pF).
     - blocks sweep16 and swing at the slow corner
     - Integrator feedback of 12 pF (eight 1.5 pF units): 12 pC gives 0.83 FS typical and 0.93 FS at the
       slow corner.
     - swing at every corner (12 pC, forced range 7); sweep16_max at every corner (12 pC on the model)
   * - 6
     - Against nominal Q/C every charge reads +11 % at the slow corner and -9 % at the fast one, before any
       circuit error.
     - blocks function rows
     - The function rows compare with Q/C at the corner's own MIM density (corner parameter ``cmim``), which
       the decks write into each frame record.
     - function_error, function_tt_error; check "mim-density" in ``tests/frames.test``
   * - 7
     - 78 dB in the integrator and 70 dB in the PGA gave 0.53 % of trim drift against the 0.5 % row.
     - costs margin, may block trim
     - DC-gain floors of 80 dB (integrator) and 76 dB (PGA) at every corner and output level.
     - stability bench prints the lowest DC gains of the integrator (0.6 to 1.75 V), PGA and S/H at every corner,
       each loop biased from a bias cell at the corner; ``integrator_gain`` in ``signoff/integrator.toml`` holds the
       integrator's floor on its extracted layout; trim row on the model (12 conditions)
   * - 8
     - CI time did not close at 30 minutes with 61 whole-circuit frames.
     - costs CI margin
     - agree runs 2 frames a corner, frames8 has 60 minutes, and the CPU time of one frame is measured.
     - CPU minutes per bench in the README, section Simulation time
   * - 9
     - Light after the last decision can overflow gain 8 (2 pC in cycles 106 and 107 gives a 1.6 V step).
     - special case, no row
     - OVR flags a decision that was not acted on, and the datasheet states the limit.
     - frames8 frame 9 (a late 1.2 pC pulse must raise OVR); check "late decision raises OVR at range 3"

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - VALID stayed high until cycle 111 of the next frame, so with frames 10 ms apart a late read of the
       2 pF hold capacitor saw up to 8 % of FS of droop while VALID claimed a good value.
     - special case, wrong data to the SAR
     - VALID is cleared 40 cycles (10 us) after the hold starts, or earlier when the next frame tracks. The
       datasheet gives the read window, and the settle bench prints the S/H droop over 10 us (1.6 uV at the
       fast corner).
     - check "VALID cleared after 40 cycles, RANGE kept"; settle bench figure ``sh_droop_uv``
   * - 11
     - Steady light between 1.09 and 1.19 pC crosses V_RC after cycle 99 and raises OVR on a sound range-3 frame,
       so a user who discards OVR frames loses the whole record.
     - special case, ambiguous flag
     - The datasheet states that an OVR frame is valid when OUT lies within 0.9 FS and clipped otherwise.
     - overrange bench: frame 0 (steady 1.15 pC, OVR and sound) and frame 1 (2.0 pC late pulse, OVR past 0.9 FS),
       rows overrange_codes and overrange_clip

Review of the model, trim and CI plan
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A model that floats the integrator units at another instant than the circuit disagrees at gain 64. With
       steady light of 0.162 pC at tt, one cycle of difference puts 1 % of the charge on 12 pF instead of
       1.5 pF, which is 7.6 mV at OUT or 0.63 % FS against the 0.3 % agreement row.
     - blocks agree
     - The model is driven by the sequencer's own outputs and floats the units on its float edge (cycle 8 since
       finding 19).
     - check "units float on the edge of the first CDS sample, only at gain 8"; row agree at 0.162 pC at every
       corner, the model driven by rtl/sequencer.sv; the logic bench is not built yet (``signoff/pending``)
   * - 13
     - The CI table did not close: 60 whole-circuit frame runs at 3.1 to 3.5 CPU minutes each.
     - costs CI time
     - One frame a run, so that the runs spread over the cores, and the CPU time of each bench measured.
     - README, section Simulation time, from ``signoff sim`` runs and the clean-clone CI run
   * - 14
     - The trim row could not see compression that drifts, since the model was linear at both sides of each
       boundary. A 1 %/FS compression that appears only at the fast corner gives 0.45 % of real mismatch that
       the model would report as 0.
     - row can pass while the circuit misses
     - Every block gain is characterised at 0.45 and 0.9 FS, and the model carries a quadratic term per block.
     - check "compression in the PGA" and "compression in the integrator" of tests/trim_test.py, whose mismatch
       must equal the hand value (0.452 and 0.525 %); the trim row, on a model with a quadratic term per block
   * - 15
     - Every single-frame run is the first frame after power-up, so an unsettled bias or V_CMI moves the frame.
       At gain 64 an input offset change of 26 uV between the CDS samples uses the whole agreement budget.
     - costs margin, may hide or make a miss
     - Every whole-circuit deck records the master current (across the bias resistor) and V_CMI at the first
       CDS sample and just before the second, and ``benches/frames.tcl`` fails the run when either differs by
       more than 0.1 %. The first frame is compared with a later frame of the same charge in a run outside CI.
     - ``tests/frames.test`` cases ``settled``, ``bias_late``, ``vcmi_late``, ``no_bias``; every autorange,
       frames8, swing and overrange run; ``make first-frame`` (doc/first_frame.md: 0.005 % FS at tt and
       0.001 % FS at the fast corner); the swing bench's stage figures ``int_gain_dev_pct`` and
       ``pga_gain_dev_pct``, which located the fast corner's 0.56 % at the S/H input, not at the first frame
   * - 16
     - Steady light between 1.08 and 1.19 pC raises OVR on a sound range-3 frame, and the range table gave the
       boundary of ranges 3 and 4 as "about 1.1" pC.
     - special case
     - The datasheet's range table gives 1.08 pC, and 1.19 pC for steady light, with the slow and fast values in
       the section on reading the output.
     - overrange bench, frame 0 (steady 1.15 pC)

Findings of the runs
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The drawn integrator couples the unit switches' control lines into the floating plates (close_b 5.6 to
       6.2 fF each) and float_rc into IN (8.0 fF). With the extraction in the benches every frame that ends at
       gain 8 read about 100 mV low at the integrator output, 0.162 pC 94 % low at tt.
     - breaks the gain-64 to gain-8 ranges
     - The gate stubs of the unit switches are shielded from the plate stubs and the float controls moved away
       from the plates and IN (67.8 to 3.9 fF). The whole-channel benches simulate the merged extraction again.
     - row integrator_float_step of ``signoff/integrator.toml`` (float_step bench, 4 fC; -152 fC on the old
       layout, 3.02 fC at tt on the mended one); autorange and frames8 with the merged extraction (clean-clone CI
       run of commit e41b586, before the mend); ``tests/wave.test`` for the float-step figure
   * - 18
     - OUT's wiring in the drawn integrator reaches the seven floating plates (59.1 fF with IN), which adds to the
       one feedback unit at gain 8. The float-step bench's test charge read 3.5 % low at tt against the schematic,
       and the whole channel's 0.162 pC frame 3.77 % off at tt.
     - gain error of every range that ends at integrator gain 8
     - OUT runs between grounded lanes and the OUT unit sits in a grounded Metal5 frame, and the unit switches
       alternate so that no plate stub lies beside an OUT stub (8.9 fF in all, doc/failures.md).
     - the float_step bench's test step against the schematic's (within 0.41 % at tt, slow and fast, printed as
       test_step_mv, no row); row function_error, autorange at 0.162 pC with the merged extraction (clean-clone CI
       run of commit 286dd67: 0.68, 1.43 and 0.34 % at tt, slow and fast)

Third review
------------

After the integrator was drawn, the netlists, benches, sequencer and one frame's waveforms were read, and short
block decks were run. The changed plan was then reviewed once more by reading and hand arithmetic. These are the
findings of both, with the fixes that were built and what is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Light in cycle 8, between the first CDS sample and the float at cycle 9, was counted at gain 1 on the units
       that then floated, so at gain 8 it weighed about 0.3 (0.311 at tt in the cycle8 deck). A 3 us LED pulse at
       the start of the window read 5.8 % low in ranges 0 to 3.
     - breaks the trim row in pulsed use
     - The seven units float on the edge of the first CDS sample, and the PGA cell delays its reset release by
       about 3 ns behind the float, so light in cycle 8 weighs 1.000 at gain 8 (cycle8 at tt, slow and fast).
       The sequencer's LED output is high in cycles 10 to 95, and the datasheet states that pulsed light must
       fall inside it.
     - rows cycle8_weight and cycle8_order; check "units float on the edge of the first CDS sample, only at
       gain 8" and the LED window checks in ``tests/sequencer_tb.sv``; pulsed bench, rows pulsed_codes and pulsed_error
   * - 20
     - The noise bench took both CDS samples at gain 8 and left out that the integrator is at gain 1, with
       about three times the bandwidth, when the units float.
     - the stretch row and the datasheet's noise table were wrong
     - The bench runs .noise at gain 8 and at gain 1 and combines each device's two densities through the CDS
       weight, and prints the float's share. With the float just before the first sample the share is 0.51 to
       0.68 fC and the estimate 0.63 to 0.83 fC, so the 0.6 fC stretch is missed and listed in
       ``signoff/pending``; the 1.0 fC row is met.
     - rows noise and noise_stretch, integrator_noise and integrator_noise_stretch; ``tests/noise.test``
       (two-instant RC cases with closed forms, a flipped cross term, garbled inputs)
   * - 21
     - The integrator rejects AVDD by about 60 dB (21.6 fC/V at tt), and nothing checked it.
     - risk in pulsed use
     - LED ends at the start of cycle 96, so an LED's droop has 2.5 us to recover before the second sample. The
       datasheet gives the rejection at each corner and the rule that AVDD must be the same at both samples.
     - supply bench (21.6, 20.1 and 21.1 fC/V, ``tests/supply.test``); the pulsed frame carries a 100 mV droop
       while the light is on
   * - 22
     - STARTs every 120 cycles started only every second frame, since the sequencer ignored START on the edge
       that ends cycle 119.
     - broke the datasheet's frame time
     - A START seen on the edge that ends cycle 119 begins the next frame at once.
     - check "ten back-to-back STARTs gave 10 frames" and the 120-cycle spacing of the holds (the previous RTL
       gives 5 frames)
   * - 23
     - The three flash comparators latched on every falling edge, also while the PGA amplified, and kicked its
       output by about 2 mV each time.
     - costs agree and trim margin
     - The flash clock is gated in the AVDD domain from the shifted Cc and integrator-reset controls, so that
       the flash latches only in cycle 108. The 2.592 pC demo frame at tt read OUT 1.21 mV higher (0.10 % FS).
     - the demo frame before and after, side by side (doc/failures.md); autorange and frames8
   * - 24
     - The float step is an offset in every gain-8 frame, largest in relative terms where the light is least
       (0.02 pC read 12.7 % high untrimmed at the fast corner).
     - costs accuracy at the bottom of range 0
     - Trim's offset per range removes it, and the datasheet gives the dark offset at each corner.
     - row integrator_float_step; check "dark offset" of tests/trim_test.py (3.0 fC in every range recovered)
   * - 25
     - CI did not fit the rest of the specification: a frame cost 11 CPU minutes, and the agreement runs alone
       would have added nine frames.
     - blocks every later landing
     - agree is printed by the autorange runs. Cheaper level shifters, a clock shifter of 4 MOS and smaller
       comparators cut the demo frame to 58.5 % side by side, but every such variant stopped a frame at the slow
       corner at the comparators' clock edge, so the frame keeps its cost and the item stays open.
     - ``signoff/pending`` item ci_time; the attempts in doc/failures.md; README, section Simulation time, from
       the clean-clone CI run
   * - 26
     - Trimming on steady light left light timed by LED 0.7 to 0.9 % apart across the 3/4 boundary.
     - breaks the trim row in the application
     - The float before the first sample removes the cycle-8 part. What is left, 0.55 to 0.63 %, is the gain-8
       loop's lag at the second sample, where steady light still flows and LED light has ended; float timing
       cannot remove it, and the row stays listed in ``signoff/pending``.
     - row cycle8_split; the trim row with steady and LED-timed light, missed at 0.56 to 0.61 % and listed in
       ``signoff/pending``
   * - 27
     - The CI table assumed perfect packing and a halving of the frame that real level shifters cannot give
       alone, and the project's own two-frame overrange run ran alone for the last 20 minutes of CI.
     - blocks later landings
     - The frame's target is 60 % of its former cost first, which is not reached (finding 25). The overrange
       frames run one a run.
     - rows overrange_codes and overrange_clip at frame 0 and 1; ``signoff/pending`` item ci_time
   * - 28
     - The model's weight of cycle 8 was the ideal 1/8, against the circuit's 0.3.
     - costs agree margin
     - The circuit now counts cycle 8 at 1.000, and the model carries the weight as a parameter.
     - cycle8 rows; the model's cycle8_weight8 and cycle8_weight1 from a frame with charge only in that half
       cycle; row agree at 0.162 pC
   * - 29
     - The noise budget missed its own stretch unless the float's share came to 0.35 fC or less.
     - goal set wrong
     - The float before the first sample was the first attempt, and it moved the share into the first sample
       rather than removing it (0.51 to 0.68 fC).
     - rows noise_stretch and integrator_noise_stretch, listed in ``signoff/pending``
   * - 30
     - An LED driver that turns off late puts light past the last decision.
     - special case
     - LED ends at the start of cycle 96, and the datasheet allows 500 ns from LED to light.
     - pulsed bench, whose light follows LED 500 ns late
   * - 31
     - A whole-circuit frame stops with "timestep too small" at a clock edge: one failed Newton attempt at a
       latch's flip leaves NaN in the solution, and ngspice starts every retry from it.
     - blocks landings, since any change of the channel moves the stop to another frame
     - The bridges' input limit is set out of reach, which moved the stop of frames8 frame 7 at tt; what puts the
       NaN into the failed attempt was not found, and the cheaper shifters and comparators still stop a slow frame.
     - every whole-circuit run of the clean-clone CI run of commit adeb575 ran through; doc/failures.md, section
       Whole-channel frames at clock edges
   * - 32
     - A SAR that samples OUT for under 1 us may convert it before OUT recovers from the SAR's own kick.
     - special case
     - The datasheet names the benches' acquisition.
     - the SAR input of ``benches/channel.inc``
