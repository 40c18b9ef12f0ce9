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

The tables are signoff's specification tables from `make test` on a clean clone of commit ce3cd35 (the CI run of
2026-12-21, 114 minutes on 8 cores), with a margin column added by `scripts/results_table.py`: the distance of the
worst figure from its limit in the unit of the row, negative where a row is missed. The verdicts were SIGNOFF OPEN
for `signoff/kobalt_span.toml` and SIGNOFF PASS for `signoff/integrator.toml`, and `.ci/run` passed. Every
whole-circuit run ran through its frames, both planted faults of this configuration were caught (the swapped
integrator inputs by the stability row, the wrong ladder tap by sweep16_min), and every measured row is met at the
three corners and in the five mismatch samples except two that stay open in [signoff/pending](signoff/pending):
the trim row on the model (0.31 to 1.07 % against 0.5 %, with light timed by LED at the boundary of ranges 3 and
4) and the split between steady light and light timed by LED at gain 8 (cycle8_split, 0.55 to 0.63 % against
0.2 %), which is its cause. The noise and trim stretches are missed and gate nothing. The rows of the sequencer's
bench and flow are not measured because those parts are not built. Rows marked "model" are judged on the
real-number model with parameters characterised on the transistor blocks in the same run (doc/model.md).

In `signoff/kobalt_span.toml` the integrator is simulated as its merged extraction in every bench
(`make extraction`), and the other cells as schematics. signoff writes "on the schematic" for the whole-channel
rows, since those other cells have no layout.

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Gain at 12 pC against gain at 3 pC, forced gain 1, whole circuit | at most 0.5 | 0.095588 | 0.404 | % | fast | 0.045321 | 0.095588 | met on the schematic |
| Lowest auto-ranged output of the three charges below gain 64, of FS | at least 40 | 60.677 | 20.7 | % | fast charge_pc=9.6 | 60.677 | 79.986 | met on the schematic |
| Highest auto-ranged output of the four charges, of FS | at most 100 | 79.986 | 20 | % | slow charge_pc=5.184 | 60.677 | 79.986 | met on the schematic |
| Range codes that differ from the designed range, four charges, whole circuit | at most 0 | 0 | 0 |  | tt charge_pc=9.6 | 0 | 0 | met on the schematic |
| Untrimmed charge error of the auto-ranged output against Q/C at the corner's MIM density, of reading, whole circuit | at most 5 | 1.2583 | 3.74 | % | slow charge_pc=0.162 | 0.017708 | 1.2583 | met on the schematic |
| Supply power over a frame, whole circuit | at most 2.1 | 1.5511 | 0.549 | mW | tt charge_pc=9.6 | 1.5497 | 1.5511 | met on the schematic |
| Model against the whole transistor circuit on the auto-ranged output, of FS | at most 0.3 | 0.16617 | 0.134 | % | slow charge_pc=0.162 | 0.021583 | 0.16617 | met on the schematic |
| Lowest auto-ranged output below gain 64, fixed-seed mismatch | at least 40 | 66.722 | 26.7 | % | tt charge_pc=9.6 sample 4 | 66.722 | 71.956 | met on the schematic |
| Highest auto-ranged output, fixed-seed mismatch | at most 100 | 71.956 | 28 | % | tt charge_pc=5.184 sample 1 | 66.722 | 71.956 | met on the schematic |
| Range codes that differ from the designed range, one charge in each of the eight ranges | at most 0 | 0 | 0 |  | tt frame=0 | 0 | 0 | met on the schematic |
| Untrimmed charge error over the eight ranges against Q/C at the typical MIM density, of reading | at most 5 | 2.4425 | 2.56 | % | tt frame=9 | 0.10875 | 2.4425 | met on the schematic |
| Worst setup slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  |  | ns |  |  |  | not measured |
| Worst hold slack of the routed sequencer, slow and fast corners, 5% derate | at least 0 |  |  | ns |  |  |  | not measured |
| Detailed-routing violations of the sequencer | at most 0 |  |  |  |  |  |  | not measured |
| Failed checks of the self-checking sequencer bench around the model | at most 0 |  |  |  |  |  |  | not measured |
| Frames that the self-checking bench checked | at least 16 |  |  |  |  |  |  | not measured |
| Sequencer outputs that are unknown after reset, Icarus | at most 0 | 0 | 0 |  | tt | 0 | 0 | met |
| Input-referred noise at gain 64, 25 pF source, .noise through the CDS transfer (estimate) | at most 1 | 0.82988 | 0.17 | fC | fast | 0.62966 | 0.82988 | met on the schematic |
| Input-referred noise at gain 64, stretch | at most 0.6 | 0.82988 | -0.23 | fC | fast | 0.62966 | 0.82988 | missed on the schematic (stretch) |
| PGA settling error 2 us after the amplify edge at gain 8, of the output step | at most 0.02 | 0.011943 | 0.00806 | % | fast | 0.0013939 | 0.011943 | met on the schematic |
| Integrator loop phase margin, worst of reset and integration at either gain | at least 60 | 71.476 | 11.5 | deg | fast | 71.476 | 72.111 | met on the schematic |
| PGA loop phase margin, worst of reset, acquire and amplify at each gain | at least 60 | 79.403 | 19.4 | deg | slow | 79.403 | 80.131 | met on the schematic |
| Sample-and-hold loop phase margin in hold, driving the 4 pF SAR input | at least 60 | 84.033 | 24 | deg | slow | 84.033 | 84.453 | met on the schematic |
| Bias start-up: time from AVDD at 90% until the master current stays within 5% of its final value | at most 20 | 0 | 20 | us | tt | 0 | 0 | met on the schematic |
| Lowest output below gain 64 over the 16-charge sweep, model | at least 40 | 46.694 | 6.69 | % | fast | 46.694 | 52.646 | met on the schematic |
| Highest output over the 16-charge sweep, model | at most 100 | 92.761 | 7.24 | % | slow | 83.502 | 92.761 | met on the schematic |
| Adjacent-range gain mismatch at the boundary charges after trim at 3.3 V and 25 C, model | at most 0.5 | 1.0725 | -0.573 | % | slow temp=-40 vdd=3.6 | 0.31253 | 1.0725 | missed on the schematic |
| Adjacent-range gain mismatch after trim, stretch | at most 0.2 | 1.0725 | -0.873 | % | slow temp=-40 vdd=3.6 | 0.31253 | 1.0725 | missed on the schematic (stretch) |
| Range codes or OVR flags that differ from the designed ones, steady light past the deadline and a clipping pulse | at most 0 | 0 | 0 |  | tt frame=0 | 0 | 0 | met on the schematic |
| OVR frames whose output does not tell a sound frame (within 0.9 FS) from a clipped one | at most 0 | 0 | 0 |  | tt frame=0 | 0 | 0 | met on the schematic |
| Range code of a 0.162 pC pulse that follows LED 500 ns late while AVDD droops 100 mV | at most 0 | 0 | 0 |  | tt charge_pc=0.162 | 0 | 0 | met on the schematic |
| Untrimmed charge error of a 0.162 pC pulse that follows LED 500 ns late while AVDD droops 100 mV, of reading | at most 3 | 0.39468 | 2.61 | % | tt charge_pc=0.162 | 0.39468 | 0.39468 | met on the schematic |
| Reading error of steady light over a 25 us window from the weight of light in cycle 8 at gain 8, integrator and PGA | at most 0.2 | 0.00017913 | 0.2 | % | tt | 5.1133e-05 | 0.00017913 | met on the schematic |
| Time from the integrator units' float to the PGA reset release on the same sequencer edge, at the switches' gates | at least 1, at most 5 | 2.8788 | 1.88 | ns | tt | 2.8788 | 3.0564 | met on the schematic |
| Steady light against light timed by LED, difference between frames at integrator gain 8 and frames that switch to gain 1, over a 25 us window | at most 0.2 | 0.63465 | -0.435 | % | slow | 0.55261 | 0.63465 | missed on the schematic |
| Wrong comparator decisions 1 mV either side of the threshold at 1.3 and 2.0 V of common mode | at most 0 | 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator output valid after its clock edge | at most 20 | 0.90775 | 19.1 | ns | slow | 0.7265 | 0.90775 | met on the schematic |
| Level shifter from DVDD to AVDD logic, 50 % to 50 % | at most 20 | 3.4169 | 16.6 | ns | slow | 2.1587 | 3.4169 | met on the schematic |
| Level shifter from AVDD to DVDD logic, 50 % to 50 % | at most 20 | 1.7781 | 18.2 | ns | slow | 1.0015 | 1.7781 | met on the schematic |

The drawn integrator, `signoff/integrator.toml`, with DRC, LVS and the planted open unit passed in the same run:

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Integrator OTA DC gain, lowest over 0.6 to 1.75 V at the output, extracted layout | at least 80 | 86.354 | 6.35 | dB | fast | 86.354 | 91.351 | met |
| Charge that the units' float edge puts on the summing node, referred to the input, 25 pF source, extracted layout | at most 4 | 3.5183 | 0.482 | fC | fast | 1.6946 | 3.5183 | met |
| Input-referred noise at gain 64, 25 pF source, integrator extracted and PGA as schematic, .noise through the CDS transfer (estimate) | at most 1 | 0.8168 | 0.183 | fC | fast | 0.62087 | 0.8168 | met |
| Input-referred noise at gain 64 with the integrator extracted, stretch | at most 0.6 | 0.8168 | -0.217 | fC | fast | 0.62087 | 0.8168 | missed (stretch) |

The float-step row holds the charge that the unit switches' control edges put into the summing node when the units
float, at most 4 fC, which is half of the untrimmed error allowed at the gain-64 test charge. The first layout read
-152 fC there at tt (doc/failures.md).

The block benches at the crossed corners, `records/crossings.toml` (ff at 2.7 V and 85 C, ss at 3.6 V and -40 C,
and each process with the other extreme of the passives), where nothing failed but the noise stretch, as at the
locked corners. This table is from the same CI run of commit adeb575. The configuration has since moved out of CI
to `make crossings`, since a whole-circuit frame still costs more than 6.6 CPU minutes, and it has not been run
again; the blocks it holds have not changed since that run.

| Row | Limit | Worst | Margin | Unit | Where | Least | Greatest | Status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Input-referred noise at gain 64, 25 pF source, .noise through the CDS transfer (estimate) | at most 1 | 0.85923 | 0.141 | fC | fast_low_supply | 0.62864 | 0.85923 | met on the schematic |
| Input-referred noise at gain 64, stretch | at most 0.6 | 0.85923 | -0.259 | fC | fast_low_supply | 0.62864 | 0.85923 | missed on the schematic (stretch) |
| PGA settling error 2 us after the amplify edge at gain 8, of the output step | at most 0.02 | 0.014338 | 0.00566 | % | fast_mos_slow_passives | 0.0010621 | 0.014338 | met on the schematic |
| Bias start-up: time from AVDD at 90% until the master current stays within 5% of its final value | at most 20 | 0 | 20 | us | fast_low_supply | 0 | 0 | met on the schematic |
| Wrong comparator decisions 1 mV either side of the threshold at 1.3 and 2.0 V of common mode | at most 0 | 0 | 0 |  | fast_low_supply | 0 | 0 | met on the schematic |
| Comparator output valid after its clock edge | at most 20 | 0.97965 | 19 | ns | fast_low_supply | 0.66772 | 0.97965 | met on the schematic |
| Level shifter from DVDD to AVDD logic, 50 % to 50 % | at most 20 | 3.4169 | 16.6 | ns | slow_mos_fast_passives | 2.1587 | 3.4169 | met on the schematic |
| Level shifter from AVDD to DVDD logic, 50 % to 50 % | at most 20 | 1.7781 | 18.2 | ns | slow_mos_fast_passives | 1.0015 | 1.7781 | met on the schematic |

## Getting started

The project needs the tools of this machine image: `signoff` (the project's sign-off), ngspice 45 with the IHP
models and d_cosim, xschem, KLayout, Icarus Verilog, Verilator, Tcl, Python 3 with numpy and GNU make, and the IHP
SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items are
listed in [signoff/pending](signoff/pending), which CI prints.

Two commands do all the set-up and the work on a fresh machine:

    make demo          # one auto-ranged frame at the typical corner, Q=2.592 pC unless given (make demo Q=0.3)
    make test          # what CI runs: netlists, RTL, layout, the own tests, and signoff run on every configuration

`make demo` prints the range code, the held output and the charge it stands for. It runs one ngspice thread for
one whole-circuit frame: 468 CPU seconds (user plus system, `/usr/bin/time` around `signoff sim` of the demo
bench at tt on commit d776d37, alone on the 8-core machine), which read range 5 and 2.581 pC for 2.592 pC. The
same frame took 665 to 763 CPU seconds in the autorange runs of the CI run below, with seven other runs beside
each. `make test` took 114 minutes of wall time on the same machine. `make check` runs only the own tests in a few seconds: the frame-record figures of
`benches/frames.tcl`, the deck measurements of `benches/measure/` on circuits of known answer, the finger merge of
`scripts/merge_fingers.py`, the margin column of `scripts/results_table.py`, the sequencer's frame order,
back-to-back frames and LED window in Icarus, and the reset test against a planted missing reset. `make extraction` writes the integrator's extraction with the parallel
fingers of each device merged, the netlist that the whole-channel benches simulate.
`make plot` draws the demo frame into `doc/frame.png` and installs matplotlib from PyPI when it is missing.

There are two sign-off configurations in CI. `signoff/kobalt_span.toml` holds every row of the specification, with
the integrator extracted and every other cell as a schematic. `signoff/integrator.toml` holds the drawn integrator:
DRC, LVS, its extraction, its DC gain, the float step and the noise estimate on the extraction. `make test` runs
the short one on two cores beside the whole-channel one. `records/crossings.toml` (`make crossings`, outside CI)
runs the block benches at the corners that the three locked corners leave out.

## Simulation time

CPU time of each bench in the clean-clone CI run of commit ce3cd35 on the 8-core machine, user plus system time of
each ngspice process, read from the kernel every 2 s for the whole run, with up to eight runs side by side (ten at
the start, beside the integrator's configuration). Every whole-circuit run starts with 4 us of power-up from 0 V
and then runs its frames of 30.5 us. A characterisation of the model is one ngspice run of the blocks over 15
shortened frames (doc/model.md).

| Bench | Contents | Runs | CPU time |
|---|---|---|---|
| autorange | one frame of charge_pc, three corners and five mismatch samples; at a corner also a characterisation and the model on the same frame | 32 | 692 to 747 s a frame; 892 to 959 s a corner run, of which 183 to 215 s the characterisation; 423 min in all |
| frames8 | one frame of the table of ten, tt | 10 | 689 to 737 s a run, 118 min in all |
| swing | 3 frames, one run a corner | 3 | 33 to 34 min a run, 99 min in all |
| trim | two characterisations, at 3.3 V and 25 C and at the run's supply and temperature, and 60 model frames | 12 | 347 to 620 s a run (620 s where a characterisation was repeated), 80 min in all |
| sweep16 | a characterisation and 16 model frames | 3 | 168 to 190 s |
| overrange | one frame a run, tt | 2 | 654 and 673 s |
| pulsed | one frame of LED-timed light with a supply droop, tt | 1 | 660 s |
| cycle8 | integrator and PGA with their shifters, charge in cycle 8 | 3 | 185 to 292 s |
| stability | one instance a loop with its bias cell, two AC analyses | 3 | 146 to 222 s; 700 s in all for the swapped-input fault |
| sweep16 with the wrong ladder tap | the planted fault, every corner | 3 | 544 s in all |
| settle | three PGA and S/H copies, one frame | 3 | 59 to 128 s |
| noise | .noise of integrator, PGA and bias | 3 | 12 to 30 s |
| comparator, startup, shifters | comparator decisions; bias ramp; shifter edges | 3 each | 31 to 32 s; 3 s; up to 2 s |
| integrator configuration | DRC, LVS, extraction, gain, float_step, noise and the open-unit fault | | 12 CPU min for its benches (gain, float_step, noise), beside DRC (228 s), LVS and extraction |
| crossings configuration (outside CI) | startup, shifters, noise, settle and comparator at four crossed corners | 20 | 544 s of wall time on two cores in the CI run of commit adeb575 |
| transfer (outside CI, no row uses it) | two characterisations and 216 model frames, three corners side by side | 3 | 370 to 395 s a corner, `/usr/bin/time` around `signoff sim` on commit ce3cd35 |
| supply (outside CI, no row uses it) | AC transfer from AVDD to the held charge, three corners | 3 | 24 s for the three, `/usr/bin/time` around `signoff sim` on commit d776d37 |
| demo (outside CI) | one frame of 2.592 pC, tt | 1 | 468 s, `/usr/bin/time` around `signoff sim` on commit d776d37, alone on the machine |

The whole `make test` used 49,834 CPU seconds (830.6 CPU minutes, 49,655 s user and 179 s system) in 114 minutes
of wall time, against the plan of about 470 CPU minutes and 75 minutes (`signoff/pending`, ci_time). The ngspice
processes add up to 822 CPU minutes. The 48 whole-circuit frames took 633 CPU minutes, 76 % of the whole, and the model's 42
characterisations (12 in autorange, 24 in trim, 3 in sweep16 and 3 in its planted fault) about 140 CPU minutes, 17 %.
Half of a frame's time goes into the fifteen level_up cells, which a copy of the demo run with ideal shifters
showed (329 against 672 CPU s), and the characterisation's 12 level shifters are 168 of its 363 MOS.

The clean-clone CI run of commit bdcaa6e, with the same circuits and frames, took 47 min 44 s of wall time and
354.8 CPU minutes (21,196 s user and 94 s system, `/usr/bin/time` around `.ci/run`) on an 8-core AMD EPYC machine.
Its benches were not timed one by one, and why it used 43 % of the CPU time of the run above was not looked into.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ladder, integrator, comparator, pga, sh_buffer, level_up, level_down, clock_gate |
| `spice/kobalt_span_analog.spice` | the level above the leaves, with the level shifters and estimated wiring |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `layout/` | the integrator's KLayout script (`make layout`) and its picture (`make layout-plot`) |
| `benches/` | ngspice decks, the whole-channel harness and the frame-record figures |
| `signoff/` | the sign-off configurations (kobalt_span, integrator), the locked limits and the pending list |
| `records/` | the block benches at the crossed corners (`make crossings`), outside CI |
| `model/` | the real-number model of the channel and its Verilator bench (`make model`, [doc/model.md](doc/model.md)) |
| `scripts/` | the model's characterisation, the trim procedure ([doc/trim.md](doc/trim.md)), the finger merge of the integrator's extraction (`make extraction`) and the plots |
| `tests/` | own tests and their cases |
| `doc/` | datasheet, design review, design failures, integrator layout, first-frame comparison, model, trim procedure, model transfer |
