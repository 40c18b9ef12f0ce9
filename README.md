# Kobalt-span

Kobalt-span is an auto-ranging photodiode charge front end for IHP SG13G2, delivered as an analog hard macro. It
integrates the charge of a 25 pF photodiode over a 25 us window and hands a held voltage and a 3-bit range code to
a SAR ADC. Eight ranges from gain 1 (12 pC) to gain 64 (0.2 pC) keep every reading between 45 % and 90 % of full
scale, so small pulsatile signals and bright ambient light are read by the same channel. The range is chosen in two
steps: a latched range comparator drops the integrator from gain 8 to gain 1 while it integrates, and after the
window a three-threshold flash sets a charge-redistribution PGA to x8, x4, x2 or x1. A SystemVerilog sequencer runs
the frame.

```
            AVDD 2.7-3.6 V                                    VREF 2.0 V
               |                                                  |
  IN --+--[integrator: OTA, 1 + 7 units, reset]--+--[Cc]--[PGA: 1,1,2,4 units]--+--[S/H]-- OUT (to SAR, 4 pF)
       |        ^ gain 1/8      |                |          ^ gain 1/2/4/8      |
  25 pF PD      |               +-[range comp]   |          |                   +-[flash x3 on rppd ladder]
                |                      |         |          |                           |
             [level shifters] <---- [sequencer, DVDD 1.2 V] ----> RANGE[2:0], VALID, OVR
                                     CLK 4 MHz, START, FORCE, FRANGE[2:0]
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). The review of the plan and the cases it found are in
[doc/design_review.rst](doc/design_review.rst), and the design failures met on the way in
[doc/failures.md](doc/failures.md).

## Results

RESULTS_TABLE

## Getting started

The project needs the tools of this machine image: `signoff` (the project's sign-off), ngspice 45 with the IHP
models and d_cosim, xschem, Icarus Verilog, Tcl and GNU make, and the IHP SG13G2 kit under `$PDK_ROOT`
(default `/opt/pdk`). Only a `signoff run` that ends in SIGNOFF PASS is signed off. Until then the open items are
listed in [signoff/pending](signoff/pending), which CI prints.

Two commands do all the set-up and the work on a fresh machine:

    make demo          # one auto-ranged frame at the typical corner, Q=2.592 pC unless given (make demo Q=0.3)
    make test          # what CI runs: netlists, RTL, the own tests, and signoff run on every configuration

`make demo` prints the range code, the held output and the charge it stands for. `make check` runs only the own
tests: the frame-record figures of `benches/frames.tcl`, the sequencer's frame order in Icarus, and the reset test
against a planted missing reset.

## Simulation time

CPU time of each bench at the typical corner, from `signoff sim` runs on this machine with three to five runs
side by side (user time, one ngspice thread each). The whole-circuit benches start with 4 us of power-up and then
run back-to-back frames of 30.5 us.

| Bench | Contents | CPU time |
|---|---|---|
| noise | .noise of integrator, PGA and bias | 14 s |
| settle | three PGA and S/H copies, one frame | 17 s (slow corner) |
| stability | 40 cell instances, one AC analysis | 3.6 min |
| startup, shifters, comparator | bias ramp; shifter edges; comparator decisions | 3 s, 2 s, 16 s |
| autorange | 4 frames | 11.5 min, so 2.9 min a frame |
| swing | 3 frames | 9.4 min at the slow corner, so 3.1 min a frame |
| overrange | 2 frames | 5.6 min |
| frames8 | 10 frames | FRAMES8_TIME |

One whole-circuit frame takes about 3 CPU minutes at the typical and the slow corner, against the 2 minutes that
were planned, so `make test` needs about CI_TIME on 8 cores.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: bias, ladder, integrator, comparator, pga, sh_buffer, level_up, level_down |
| `spice/kobalt_span_analog.spice` | the level above the leaves, with the level shifters and estimated wiring |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks, the whole-channel harness and the frame-record figures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | own tests and their cases |
| `doc/` | datasheet, design review, design failures |
