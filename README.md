# Kobalt-span

Kobalt-span is an auto-ranging photodiode charge front end for IHP SG13G2, delivered as an analog hard macro. It
integrates the charge of a 25 pF photodiode over a 25 us window and hands a held voltage and a 3-bit range code to
a SAR ADC. Eight ranges, from gain 1 (up to 12 pC) to gain 64 (up to 0.2 pC), keep every reading outside the most
sensitive range between 45 % and 90 % of full scale, so small pulsatile signals and bright ambient light are read
by the same channel. The range is chosen in two steps: a latched range comparator drops the integrator from gain 8
to gain 1 while it integrates, and after the window a three-threshold flash sets a charge-redistribution PGA to x8,
x4, x2 or x1. A SystemVerilog sequencer runs the frame. `doc/frame.png`, made by `make plot`, shows one frame.

```
            AVDD 2.7-3.6 V                                    VREF 2.0 V
               |                                                  |
  IN --+--[integrator: OTA, 1 + 7 units, reset]--+--[Cc]--[PGA: 1,1,2,4 units]--+--[S/H]-- OUT (to SAR, 4 pF)
       |        ^ gain 1/8      |                |          ^ gain 1/2/4/8      |
  25 pF PD      |               +-[range comp]   |          |                   +-[flash x3 on rppd ladder]
                |                      |         |          |                           |
             [level shifters] <---- [sequencer, DVDD 1.2 V] ----> RANGE[2:0], VALID, OVR, LED
                                     CLK 4 MHz, START, FORCE, FRANGE[2:0]
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The review of the plan and the cases it found are in
[doc/design_review.rst](doc/design_review.rst), and the design failures met on the way in
[doc/failures.md](doc/failures.md). [doc/first_frame.md](doc/first_frame.md) compares the first frame after
power-up with a later one (`make first-frame`, outside CI).

## Results

The tables are signoff's specification tables from `make test` on a clean clone of commit 286dd67 (the CI run of
2026-12-20, 83 minutes on 8 cores), with the margin of the worst figure against its limit added in the unit of
the row. The verdicts were SIGNOFF PASS for `signoff/integrator.toml` and `signoff/crossings.toml`, and SIGNOFF
FAIL for `signoff/kobalt_span.toml`. Every row that was measured is met at the three corners and in the five
mismatch samples, and only the rows of the parts not built yet are open. What failed was the planted swapped-input
fault: its build step remade the netlists but not the integrator's extraction, so signoff found the extraction out
of step with the patched schematic and the stability runs gave no value. The build step now remakes the extraction
too. With it, `signoff run signoff/kobalt_span.toml --only faults` built the patched copy and read the
integrator's phase margin there as -108.4 to -107.7 deg, against 71.5 to 72.1 deg in the CI run. That command then
starts a clean run of every bench for its comparison, which was stopped, so signoff's own verdict on the fault was
not reached. CI has not run again since.

In `signoff/kobalt_span.toml` the integrator is simulated as its merged extraction in every bench
(`make extraction`), and the other cells as schematics. signoff writes "on the schematic" for the whole-channel
rows, since those other cells have no layout. The rows of the model, the trim, the agreement and the sequencer's
bench and flow are not measured because those parts are not built.

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Input-referred noise at gain 64, 25 pF source, .noise through the CDS transfer (estimate) | at most 1 | 0.47583 | 0.524 | fC | fast | 0.3753 | 0.47583 | met on the schematic |
| Input-referred noise at gain 64, stretch | at most 0.6 | 0.47583 | 0.124 | fC | fast | 0.3753 | 0.47583 | met on the schematic (stretch) |
| Gain at 12 pC against gain at 3 pC, forced gain 1, whole circuit | at most 0.5 | 0.10151 | 0.398 | % | tt | 0.07647 | 0.10151 | met on the schematic |
| PGA settling error 2 us after the amplify edge at gain 8, of the output step | at most 0.02 | 0.011926 | 0.00807 | % | fast | 0.0014333 | 0.011926 | met on the schematic |
| Lowest auto-ranged output of the three charges below gain 64, of FS | at least 40 | 60.773 | 20.8 | % | fast charge_pc=9.6 | 60.773 | 80.247 | met on the schematic |
| Highest auto-ranged output of the four charges, of FS | at most 100 | 80.247 | 19.8 | % | slow charge_pc=2.592 | 60.773 | 80.247 | met on the schematic |
| Lowest auto-ranged output below gain 64, fixed-seed mismatch | at least 40 | 66.833 | 26.8 | % | tt charge_pc=9.6 sample 3 | 66.833 | 72.146 | met on the schematic |
| Highest auto-ranged output, fixed-seed mismatch | at most 100 | 72.146 | 27.9 | % | tt charge_pc=5.184 sample 1 | 66.833 | 72.146 | met on the schematic |
| Lowest output below gain 64 over the 16-charge sweep, model | at least 40 |  |  | % |  |  |  | not measured |
| Highest output over the 16-charge sweep, model | at most 100 |  |  | % |  |  |  | not measured |
| Adjacent-range gain mismatch at the boundary charges after trim at 3.3 V and 25 C, model | at most 0.5 |  |  | % |  |  |  | not measured |
| Adjacent-range gain mismatch after trim, stretch | at most 0.2 |  |  | % |  |  |  | not measured (stretch) |
| Supply power over a frame, whole circuit | at most 2.1 | 1.5624 | 0.538 | mW | tt charge_pc=9.6 | 1.5609 | 1.5624 | met on the schematic |
| Model against the whole transistor circuit on the auto-ranged output, of FS | at most 0.3 |  |  | % |  |  |  | not measured |
| Range codes that differ from the designed range, four charges, whole circuit | at most 0 | 0 | 0 |  | tt charge_pc=9.6 | 0 | 0 | met on the schematic |
| Untrimmed charge error of the auto-ranged output against Q/C at the corner's MIM density, of reading, whole circuit | at most 5 | 1.4292 | 3.57 | % | slow charge_pc=0.162 | 0.01713 | 1.4292 | met on the schematic |
| Range codes that differ from the designed range, one charge in each of the eight ranges | at most 0 | 0 | 0 |  | tt frame=0 | 0 | 0 | met on the schematic |
| Untrimmed charge error over the eight ranges against Q/C at the typical MIM density, of reading | at most 5 | 2.39 | 2.61 | % | tt frame=9 | 0.05125 | 2.39 | met on the schematic |
| Integrator loop phase margin, worst of reset and integration at either gain | at least 60 | 71.476 | 11.5 | deg | fast | 71.476 | 72.111 | met on the schematic |
| PGA loop phase margin, worst of reset, acquire and amplify at each gain | at least 60 | 79.399 | 19.4 | deg | slow | 79.399 | 80.128 | met on the schematic |
| Sample-and-hold loop phase margin in hold, driving the 4 pF SAR input | at least 60 | 84.033 | 24 | deg | slow | 84.033 | 84.453 | met on the schematic |
| Bias start-up: time from AVDD at 90% until the master current stays within 5% of its final value | at most 20 | 0 | 20 | us | tt | 0 | 0 | met on the schematic |
| Failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  |  | not measured |
| Frames that the self-checking bench checked | at least 16 |  |  |  |  |  |  | not measured |
| Sequencer outputs that are unknown after reset, Icarus | at most 0 | 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  |  | ns |  |  |  | not measured |
| Detailed-routing violations of the sequencer | at most 0 |  |  |  |  |  |  | not measured |
| Range codes or OVR flags that differ from the designed ones, steady light past the deadline and a clipping pulse | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| OVR frames whose output does not tell a sound frame (within 0.9 FS) from a clipped one | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong comparator decisions 1 mV either side of the threshold at 1.3 and 2.0 V of common mode | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator output valid after its clock edge | at most 20 | 0.90775 | 19.1 | ns | slow | 0.7265 | 0.90775 | met on the schematic |
| Level shifter from DVDD to AVDD logic, 50 % to 50 % | at most 20 | 3.4169 | 16.6 | ns | slow | 2.1587 | 3.4169 | met on the schematic |
| Level shifter from AVDD to DVDD logic, 50 % to 50 % | at most 20 | 1.7781 | 18.2 | ns | slow | 1.0015 | 1.7781 | met on the schematic |

The drawn integrator, `signoff/integrator.toml`, with DRC, LVS and the planted open unit passed in the same run:

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Integrator OTA DC gain, lowest over 0.6 to 1.75 V at the output, extracted layout | at least 80 | 86.354 | 6.35 | dB | fast | 86.354 | 91.351 | met |
| Charge that the units' float edge puts on the summing node, referred to the input, 25 pF source, extracted layout | at most 4 | 3.5183 | 0.482 | fC | fast | 1.6946 | 3.5183 | met |
| Input-referred noise at gain 64, 25 pF source, integrator extracted and PGA as schematic, .noise through the CDS transfer (estimate) | at most 1 | 0.466 | 0.534 | fC | fast | 0.36888 | 0.466 | met |
| Input-referred noise at gain 64 with the integrator extracted, stretch | at most 0.6 | 0.466 | 0.134 | fC | fast | 0.36888 | 0.466 | met (stretch) |

The float-step row holds the charge that the unit switches' control edges put into the summing node when the units
float, at most 4 fC, which is half of the untrimmed error allowed at the gain-64 test charge. The first layout read
-152 fC there at tt (doc/failures.md).

The block benches at the crossed corners, `signoff/crossings.toml` (ff at 2.7 V and 85 C, ss at 3.6 V and -40 C,
and each process with the other extreme of the passives):

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Input-referred noise at gain 64, 25 pF source, .noise through the CDS transfer (estimate) | at most 1 | 0.47258 | 0.527 | fC | fast_low_supply | 0.37411 | 0.47258 | met on the schematic |
| Input-referred noise at gain 64, stretch | at most 0.6 | 0.47258 | 0.127 | fC | fast_low_supply | 0.37411 | 0.47258 | met on the schematic (stretch) |
| PGA settling error 2 us after the amplify edge at gain 8, of the output step | at most 0.02 | 0.01436 | 0.00564 | % | fast_mos_slow_passives | 0.0010538 | 0.01436 | met on the schematic |
| Bias start-up: time from AVDD at 90% until the master current stays within 5% of its final value | at most 20 | 0 | 20 | us | fast_low_supply | 0 | 0 | met on the schematic |
| Wrong comparator decisions 1 mV either side of the threshold at 1.3 and 2.0 V of common mode | at most 0 | 0 | 0 |  | fast_low_supply | 0 | 0 | met on the schematic |
| Comparator output valid after its clock edge | at most 20 | 0.97965 | 19 | ns | fast_low_supply | 0.66772 | 0.97965 | met on the schematic |
| Level shifter from DVDD to AVDD logic, 50 % to 50 % | at most 20 | 3.4169 | 16.6 | ns | slow_mos_fast_passives | 2.1587 | 3.4169 | met on the schematic |
| Level shifter from AVDD to DVDD logic, 50 % to 50 % | at most 20 | 1.7781 | 18.2 | ns | slow_mos_fast_passives | 1.0015 | 1.7781 | met on the schematic |

## Getting started

The project needs the tools of this machine image: `signoff` (the project's sign-off), ngspice 45 with the IHP
models and d_cosim, xschem, KLayout, Icarus Verilog, Tcl and GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items are
listed in [signoff/pending](signoff/pending), which CI prints.

Two commands do all the set-up and the work on a fresh machine:

    make demo          # one auto-ranged frame at the typical corner, Q=2.592 pC unless given (make demo Q=0.3)
    make test          # what CI runs: netlists, RTL, layout, the own tests, and signoff run on every configuration

`make demo` prints the range code, the held output and the charge it stands for. It takes about 11 minutes, one
ngspice thread for about 640 CPU seconds (the demo frame of commit 4908122 with seven other runs beside it), on the
8-core machine on which the times below were measured. `make test` takes about 95 minutes of wall time on the
same machine. `make check` runs only the own tests in a few seconds: the frame-record figures of
`benches/frames.tcl`, the deck measurements of `benches/measure/` on circuits of known answer, the finger merge of
`scripts/merge_fingers.py`, the sequencer's frame order, back-to-back frames and LED window in Icarus, and the
reset test against a planted missing reset. `make extraction` writes the integrator's extraction with the parallel
fingers of each device merged, the netlist that the whole-channel benches simulate.
`make plot` draws the demo frame into `doc/frame.png` and installs matplotlib from PyPI when it is missing.

There are three sign-off configurations. `signoff/kobalt_span.toml` holds every row of the specification, with
the integrator extracted and every other cell as a schematic. `signoff/integrator.toml` holds the drawn integrator: DRC, LVS, its extraction, its DC
gain, the float step and the noise estimate on the extraction. `make test` runs the two short configurations on
two cores each beside the whole-channel one. `signoff/crossings.toml` runs the block benches at the corners that
the three locked corners leave out.

## Simulation time

CPU time of each bench, user time of one ngspice thread, on the 8-core machine of the CI run. The whole-circuit
figures are ngspice's own analysis time from the clean-clone CI run of commit 286dd67, with eight runs side by
side; the others come from `signoff sim` runs made while the design was finished, with three to seven other runs
beside them, which makes them vary by about 15 %. Every whole-circuit run starts with 4 us of power-up from 0 V and
then runs its frames of 30.5 us.

| Bench | Contents | CPU time |
|---|---|---|
| noise | .noise of integrator, PGA and bias | 7 to 9 s a corner with the schematic integrator; 40 s extracted |
| settle | three PGA and S/H copies, one frame | 55 to 100 s |
| stability | one instance a loop with its bias cell, two AC analyses | 111 to 182 s; 222 s for the swapped-input fault at tt |
| startup, shifters, comparator | bias ramp; shifter edges; comparator decisions | 5 s, 4 s, 33 to 43 s |
| autorange | one frame of charge_pc | 558 to 736 s a run, 338 min for the 32 runs (CI run) |
| frames8 | one frame of the table of ten | 572 to 602 s a run, 98 min for the ten (CI run) |
| swing | 3 frames | 28 to 32 min a corner (CI run) |
| overrange | 2 frames | 17.3 min (CI run, alone at the end) |
| demo | one frame of 2.592 pC | 509 s at tt with the schematic integrator (`signoff sim --schematic`); with the extraction a frame costs what an autorange run does |
| gain (signoff/integrator.toml) | four extracted integrators with their bias cells | 2.5 to 2.9 min a corner |
| float_step (signoff/integrator.toml) | one extracted integrator floating its units | 30 to 36 s a corner |
| crossings (signoff/crossings.toml) | startup, shifters, noise, settle and comparator at four crossed corners, 20 runs | 8.7 min in all |
| first_frame (outside CI) | 2 frames of 0.162 pC | 18.2 min at tt, 22.4 min at the fast corner |

A whole-circuit frame costs about 10 CPU minutes here, four times the 2.5 minutes of the CI plan. The settings
that we tried to cut it are in [doc/failures.md](doc/failures.md); none made it three times cheaper within 50 uV
at OUT. Half of a frame's time goes into the fifteen level_up cells, which a copy of the demo run with ideal
shifters showed (329 against 672 CPU s). An 8-MOS level shifter cut a frame by about a quarter, but stopped three
slow-corner runs at clock edges, so the channel keeps the 14-MOS cell. The whole `make test` of commit 286dd67 used
560 CPU minutes (user plus system) in 83 minutes on 8 cores, against the plan of about 250 CPU minutes and
35 minutes. Its last 20 minutes were the overrange run alone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ladder, integrator, comparator, pga, sh_buffer, level_up, level_down, clock_gate |
| `spice/kobalt_span_analog.spice` | the level above the leaves, with the level shifters and estimated wiring |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `layout/` | the integrator's KLayout script (`make layout`) and its picture (`make layout-plot`) |
| `benches/` | ngspice decks, the whole-channel harness and the frame-record figures |
| `signoff/` | the sign-off configurations (kobalt_span, integrator, crossings), the locked limits and the pending list |
| `scripts/` | the finger merge of the integrator's extraction (`make extraction`) and the frame plot (`make plot`) |
| `tests/` | own tests and their cases |
| `doc/` | datasheet, design review, design failures, integrator layout, first-frame comparison |
