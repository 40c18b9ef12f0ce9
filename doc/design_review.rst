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
     - The integrator reset is released with all eight units in feedback. Seven units float one cycle after the
       first CDS sample (cycle 9), once the integrator output has settled from the PGA's release, and reconnect
       on a decision. Charge of that cycle counts at gain 1, a gain error of 0.9 % at gain 8 that trim removes.
     - autorange and frames8 feed the photocurrent from 1 us before each window; frames8 frame 8 (range 4 after a
       switch near cycle 99); checks "integrator released at 7 with all units" and "units float at 9 only at
       gain 8"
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
     - swing at every corner (12 pC, forced range 7); sweep16 when the model lands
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
     - stability bench prints both lowest DC gains at every corner; trim row when the model lands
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
