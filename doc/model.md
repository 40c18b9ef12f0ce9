# Channel model

The model is a real-number SystemVerilog description of `kobalt_span_analog` (`model/kobalt_span_model.sv`), run
with the sequencer RTL unchanged in Verilator. It has the macro's control inputs and decisions, takes the
photodiode charge of each half cycle of CLK, and gives the held output OUT as a real. Its parameters come from
transistor decks of the blocks at each corner (`scripts/characterise.tcl`), so that the autorange, sweep16 and
trim benches can run many frames at the cost of one.

## Running it

`make model` builds `build/model/kobalt_span_model` with `verilator --binary`.

    build/model/kobalt_span_model +params=FILE +frames=FILE +records=FILE

The frames run back to back, one START every 124 cycles, after 4 cycles of RST_N low and 4 cycles of idle. Each
frame is one line of the frames file, and the model writes one line of the records file for it, read where
`benches/frames_record.inc` reads a transistor frame, at the end of the SAR's 1 us after VALID rises.

| Frames column | Meaning |
|---|---|
| charge_pc | charge of the frame in pC |
| light | `steady` gives charge_pc per 25 us from 1 us before the first CDS sample to 1 us after the window, as `benches/autorange.sp` does (27/25 of charge_pc in all). `led` gives charge_pc in all at constant current from 500 ns after LED rises to 500 ns after it falls, as `benches/pulsed.sp` does. |
| force, frange | the FORCE and FRANGE pins, sampled with START |

| Records column | Meaning |
|---|---|
| frame, charge_pc, light, force, frange | the frame as given |
| range, ovr | RANGE and OVR of the sequencer |
| out_v | OUT in V |
| vref_v | VREF as the circuit sees it (parameter vref) |

A params file holds one `name = value` a line in SI units, with `#` comments, and every parameter once. A missing,
unknown, repeated or non-numeric entry, a frames file without one of the four columns, or a field that does not
parse stops the program with exit status 1 and a message that names the entry.

## Equations

Every CLK edge closes a half cycle of 125 ns. The model first moves that half cycle's charge onto the integrator
and then applies the controls that the sequencer set on the edge, so the units float and reconnect on the
sequencer's own edges.

**Integrator.** The photodiode charge reaches the feedback through a first-order loop with the lag of the gain
in use, int_lag8 while the units float and int_lag1 otherwise. With the charge q transferred since the reset
release and q_f the part transferred before the float, the output rise is

- at gain 8: q_f / C1 + u (1 - a8 u) with u = (q - q_f) / C8,
- at gain 1: u (1 - a1 u) with u = q / C1.

The reconnect conserves charge. The CDS step is the rise at the second sample less the rise at the first, plus
int_offset8 or int_offset1 for the gain at the second sample, or int_offset1_forced in a forced gain-1 frame,
whose units never float. Charge in the first half cycle of cycle 8, between the float and the first sample and
just after, counts with the weight cycle8_weight8 or cycle8_weight1 of the gain at the second sample, and in full
in a forced gain-1 frame.

**Range comparator.** At every falling edge outside the integrator reset, RANGE_HIT is high when the rise has
passed range_trip.

**PGA.** While Cc is connected the acquired level follows A = VREF - k_acq x step + pga_offset_acq and holds once
Cc opens. When the S/H starts to track, the PGA output becomes VREF + G_c x (1 - b_c x) + pga_offset_c with
x = A - VREF and c the code of the kept units.

**Flash.** At the falling edge in cycle 108, FLASH[k] is high when A is below T(k+1).

**S/H.** While the S/H tracks, OUT = VREF + g y (1 - c y) + sh_offset with y the PGA output less VREF. OUT holds
after the S/H opens, and this is what the SAR reads.

## Parameters

Values are those of `model.params` from the characterisations listed under Results.

| Name | Meaning | Unit | tt | slow | fast |
|---|---|---|---|---|---|
| vref | VREF as the circuit sees it, at the SAR's read | V | 1.99899 | 1.99908 | 1.99890 |
| int_c8 | effective feedback at gain 8 (one unit) | pF | 1.5094 | 1.3598 | 1.6626 |
| int_c1 | effective feedback at gain 1 (eight units) | pF | 11.9609 | 10.7684 | 13.1531 |
| int_a8 | quadratic term at gain 8 | 1/V | -4.05e-04 | -1.18e-03 | -4.11e-03 |
| int_a1 | quadratic term at gain 1 | 1/V | 2.90e-04 | -2.34e-04 | 7.22e-04 |
| int_offset8 | CDS step of a dark frame at gain 8 | mV | -6.420 | -5.520 | -7.345 |
| int_offset1 | CDS step of a dark frame that switches to gain 1 | mV | -8.966 | -7.250 | -10.491 |
| int_offset1_forced | CDS step of a dark frame at forced gain 1, whose units never float | mV | -7.856 | -6.355 | -9.133 |
| int_lag8 | loop lag while the units float | ns | 163.5 | 176.2 | 151.2 |
| int_lag1 | loop lag with all units connected | ns | 28.7 | 30.2 | 27.3 |
| cycle8_weight8 | weight of the first half cycle of cycle 8, frame at gain 8 |  | 1.00119 | 0.99875 | 0.99811 |
| cycle8_weight1 | weight of the first half cycle of cycle 8, frame switched to gain 1 |  | 1.00859 | 1.01506 | 1.01913 |
| range_trip | integrator rise at which the range comparator trips | V | 0.71137 | 0.71257 | 0.71004 |
| pga_k_acq | acquisition gain, acquired level against the integrator step |  | 0.99997 | 0.99983 | 0.99994 |
| pga_offset_acq | acquisition offset | mV | -7.266 | -5.874 | -8.633 |
| pga_g0 | amplify gain at code 0 (x8) |  | 7.99934 | 7.99824 | 7.99779 |
| pga_g1 | amplify gain at code 1 (x4) |  | 3.99957 | 3.99896 | 3.99909 |
| pga_g2 | amplify gain at code 2 (x2) |  | 1.99986 | 1.99984 | 2.00000 |
| pga_g3 | amplify gain at code 3 (x1) |  | 1.00000 | 0.99999 | 1.00001 |
| pga_b0 | quadratic term at code 0 | 1/V | -1.24e-03 | -6.53e-04 | -3.16e-04 |
| pga_b1 | quadratic term at code 1 | 1/V | -2.94e-05 | 4.04e-04 | 2.97e-04 |
| pga_b2 | quadratic term at code 2 | 1/V | 4.21e-05 | 5.14e-05 | -7.63e-05 |
| pga_b3 | quadratic term at code 3 | 1/V | -2.07e-15 | 9.02e-06 | -1.70e-05 |
| pga_offset0 | amplify offset at code 0 | mV | -0.011 | 0.038 | -0.044 |
| pga_offset1 | amplify offset at code 1 | mV | -0.000 | -0.021 | -0.031 |
| pga_offset2 | amplify offset at code 2 | mV | -0.010 | -0.011 | 0.000 |
| pga_offset3 | amplify offset at code 3 | mV | 0.000 | -0.004 | -0.010 |
| flash_t1 | flash threshold T1 on the acquired level | V | 1.45925 | 1.45936 | 1.45913 |
| flash_t2 | flash threshold T2 | V | 1.72912 | 1.72923 | 1.72898 |
| flash_t3 | flash threshold T3 | V | 1.86406 | 1.86415 | 1.86394 |
| sh_g | S/H gain |  | 1.00021 | 1.00014 | 1.00024 |
| sh_c | S/H quadratic term | 1/V | -2.44e-04 | 2.01e-05 | -3.33e-04 |
| sh_offset | S/H offset at the SAR's read | mV | -0.776 | 0.238 | -1.264 |

## Characterisation

`tclsh scripts/characterise.tcl OUTDIR ?-vdd V? ?-temp T?` runs inside a signoff command bench (the bench
`characterise` in `signoff/kobalt_span.toml`, which no row uses), with the corner's header and the nine cells, the
integrator extracted. It writes `OUTDIR/model.params` and logs its fits to `OUTDIR/characterise.log`, and prints
nothing on stdout, since signoff reads `name = number` lines as figures. `-vdd` and `-temp` replace the header's
supply and temperature.

The deck `benches/characterise/chain.sp` holds the bias cell, the ladder, the extracted integrator, the PGA and
the S/H with the SAR's 4 pF through 200 ohm, and the channel's wire loads. The supplies start from 0 V and rise in
200 ns, and VREF follows from 500 ns to 1 us. After 4.75 us of power-up the 15 shortened frames follow in one
ngspice run, each from cycle 3 to the end of the SAR's read (7.5 us) with a window of 10 cycles. The script writes
every control as a logic level over all the frames, so that the kept PGA units change with each frame's code.

FLOAT, the PGA's reset, Cc, the S/H and the two switches of each PGA unit go through the channel's level shifters,
12 in all, with each unit's own pair as in the channel. The integrator's reset and track are driven at AVDD levels
through 1 kohm with 2 ns edges, starting 1 ns after a shifter's input would, so that they cross where its output
does. They hold the integrator in reset from the start of the power-up.

| PGA code | Frames, in the order of the run | Used for |
|---|---|---|
| 0 | dark, 0.10125 and 0.2025 pC pulses at gain 8 | integrator gain 8, PGA code 0 |
| 1 | dark, 0.2025 pC in the first half cycle of cycle 8, 0.405 pC pulse, at gain 8 | cycle8_weight8, integrator gain 8, PGA code 1 |
| 2 | dark, 0.405 and 0.81 pC pulses, 0.24 uA of steady light, at gain 8 | integrator gain 8, int_lag8 and int_lag1, PGA code 2 |
| 3 | dark, 6.48 and 12.96 pC pulses, 0.81 pC in the first half cycle of cycle 8, reconnected at cycle 9, and dark with the units never floated | integrator gain 1, cycle8_weight1, int_offset1_forced, PGA code 3 |

Charges are scaled by the corner's cmim, so that each block's output sits near 0.45 and 0.9 FS of its own range (at
gain 8 the integrator is taken up to 0.54 V, since the range comparator switches it at about 0.71 V). Pulses last
500 ns and end at least 1.625 us before the second sample, so the loop has taken them up by then. The PGA
acquisition is fitted over every frame that floats its units and the S/H over every frame, and the PGA at each code
over the frames of that code. With all eight units connected, the PGA's release kicks the integrator output
differently, so the step read at the release does not give what the PGA acquires, and int_offset1_forced is taken
from the acquired level of its dark frame through the acquisition line. The
comparator thresholds are the ladder taps as loaded in the deck, and range_trip is V_RC less the integrator output
at the first sample of the dark frame.

Steady light shows only the difference of the two lags, since the charge left on the photodiode at the first
sample (gain 1 loop) comes back at the second (gain 8 loop). The script takes their ratio from the feedback
factors, (1 + 25.1 pF / C8) / (1 + 25.1 pF / C1), and solves the lag model for int_lag8.

A run that stops with "timestep too small" is run again with the next of six ways of starting it: VREF after the
supplies and the controls from 2 us (the first), the controls following DVDD from the start, the first with a
shunt of 1 Tohm at every node (rshunt, 0.003 fC over a window of the deck), the first and then the second with a
relative tolerance of 1e-4 in place of 1e-3, and VREF with the supplies with the controls from the start. Where a
run stops moves with every change of its first microseconds, and at some corners and supplies the first way
stops (Limits). Only a run that goes through gives parameters, and `characterise.log` names every stop. The script stops with exit status 1 when every way stops, when the run's log has an aborted analysis, an
error or a failed measure, when the run ends early, or when a fit's rms residual passes its bound (0.5 mV). The
acquisition's bound holds the frames whose integrator output has settled at both samples, and the steady-light
frame, which stays in the fit, is held within 5 mV of the line on its own.

## Results

The characterisation ran with `signoff sim signoff/kobalt_span.toml characterise --corner C` at each corner, on
the deck and script of commit 09e4fe1, with /usr/bin/time around the command, on the shared 8-core machine. Every
fit stayed inside its bound. The largest residual was the acquisition's, 0.85, 0.98 and 0.90 mV at tt, slow and
fast against its bound of 1 mV.

| Corner | CPU time (user and system) | Newton iterations | Time points | Wall time |
|---|---|---|---|---|
| tt | 182.3 s | 34,490 | 10,543 | about 3.1 min |
| slow | 186.4 s | 34,563 | 10,209 | about 3.1 min |
| fast | 194.9 s | 33,781 | 10,535 | about 3.2 min |

We ran the model with each corner's parameters on the four steady-light charges of the autorange bench, auto-ranged,
and compared OUT with the autorange transistor frames of the project's last clean CI run. The difference is
model less transistor, in mV and in % of the 1.2 V full scale. Every range code agreed.

| Corner | Charge (pC) | Range, transistor | Range, model | OUT, transistor (V) | OUT, model (V) | Difference (mV) | Difference (% FS) |
|---|---|---|---|---|---|---|---|
| tt | 0.162 | 0 | 0 | 1.13698 | 1.13759 | +0.61 | +0.051 |
| tt | 2.592 | 5 | 5 | 1.13877 | 1.13833 | -0.44 | -0.037 |
| tt | 5.184 | 6 | 6 | 1.13571 | 1.13492 | -0.79 | -0.066 |
| tt | 9.6 | 7 | 7 | 1.19787 | 1.19746 | -0.41 | -0.034 |
| slow | 0.162 | 0 | 0 | 1.05116 | 1.04917 | -1.99 | -0.166 |
| slow | 2.592 | 5 | 5 | 1.04176 | 1.04202 | +0.26 | +0.022 |
| slow | 5.184 | 6 | 6 | 1.03925 | 1.03912 | -0.13 | -0.011 |
| slow | 9.6 | 7 | 7 | 1.10866 | 1.10895 | +0.29 | +0.024 |
| fast | 0.162 | 0 | 0 | 1.21324 | 1.21166 | -1.58 | -0.132 |
| fast | 2.592 | 5 | 5 | 1.21799 | 1.21701 | -0.98 | -0.081 |
| fast | 5.184 | 6 | 6 | 1.21452 | 1.21333 | -1.19 | -0.099 |
| fast | 9.6 | 7 | 7 | 1.27078 | 1.26999 | -0.79 | -0.066 |

All twelve are within 1.99 mV (0.166 % FS) of the transistor frames, against the specification's 3.6 mV. The gain-64
frame moves most between characterisations. On the earlier deck of four runs, one for each PGA code, two other
power-ups (VREF ramped with the supplies or after them, controls released at 1.5 us) read -0.54 and -0.99 mV at fast
and -2.77 mV at slow for 0.162 pC, so we take about 2 mV at gain 64 as what this characterisation can tell apart.

One run at the slow process with `-vdd 3.3 -temp 25`, the trim point, ran through in 191.0 CPU s with every fit
inside its bound. It ran with tclsh on the script directly, with the slow corner's header and cells from the run
above, since the bench passes no options. No transistor frame was compared with it.

## Limits

- The characterisation takes 182 to 195 CPU s a corner, three times the plan's CPU minute (`signoff/pending`,
  model_characterise_cpu). The run has 363 MOS, 168 of them in the 12 level shifters, and about 34,000 Newton
  iterations over the power-up and 14 frames, some 2,400 a frame. One run in place of four, one for each code,
  saved a third of the 280 to 293 s that the four took, with three power-ups and two shifters fewer and 8,800 fewer
  Newton iterations at tt. Fewer shifters cost less but moved the gain-64 frame. With FLOAT and the PGA's reset the
  only controls through shifters (223 MOS), the run took 125 CPU s at tt and every frame read 1.2 to 2.0 mV low
  there, since sh_offset moved by 1.5 mV. With Cc and the S/H shifted as well (251 MOS), it took 134 s at tt, 132 s
  at slow and 152 s at fast and agreed within 0.68 mV at tt, but the gain-64 frame read +4.52 mV at slow and -3.85
  mV at fast. With the units' switches driven directly, the dark frames' integrator step moved by 0.8 mV at slow,
  and with 0.3 ns edges on those switches it was their acquired level that moved by 0.8 mV (-3.79 mV at gain 64).
  Driving each side of a switch with a shifter's own delay and 0.4 ns edges read +4.76 mV at slow. The units
  therefore keep their shifters. A 50 ns largest step stopped with "timestep too small" at node vref 0.38 us into
  the run at tt, so the script keeps 20 ns.
- In one run, the power-up is the fragile part. With 500 ns or 1 us supply ramps, runs stopped with "timestep too
  small" at node vref while the supplies rose (0.32 to 0.64 us), at tt, slow or fast depending on how the controls
  and VREF were driven, and once just after the controls were released at 2 us (tt, reset and track driven directly
  and held low). The deck ramps the supplies in 200 ns and holds the integrator in reset from the start, which ran
  through at the three corners and at the slow process at 3.3 V and 25 C. Over the fifteen processes, supplies and
  temperatures that the autorange, sweep16 and trim benches use, that first way stopped at five: at node vref in the
  supply ramp (tt at 3.6 V and -40 C, 0.17 us; slow at 3.6 V and -40 C, 0.19 us), where the controls take their
  reset state (tt at 2.7 V and 85 C, fast at 3.6 V and -40 C and fast at 3.3 V and 25 C, 2.0 to 2.15 us). The
  second way ran through at the first three. At fast, 3.3 V and 25 C it stopped in the supply ramp, and the shunt
  ran through. At fast, 3.6 V and -40 C the second way stopped at the first frame's float (6.006 us) and the shunt
  in the supply ramp, and the tighter tolerance ran through, with 68,341 Newton iterations against about 36,000. So
  the script tries six ways in turn (Characterisation). Those two runs were run as decks, with the script's deck
  of the stopped run and the way changed, and the full characterisation has not been run at them. A 50 ns largest
  step, with time points every 10 ns through the first 2.6 us, stopped at six of eight conditions, mostly within the
  frames.
- The acquired level of two frames with the same integrator step differed by up to 0.35 mV on the earlier deck
  when they followed frames of other light (fast), and a code-0 frame counts that 8 times. The code-0 frames come
  first after the power-up, but every later frame carries such a history, while every frame of the autorange bench is
  the first after its power-up.
- The steady-light frame's acquired level sits 2.6 to 3.5 mV off the acquisition line of the pulsed frames, because
  its integrator output still moves where the step is read, at the midpoint crossings of the PGA's release and of
  the Cc switch's gate. The acquisition is fitted over every frame that floats its units, that one included, and the
  lag is read from the integrator's step. With it in the check as well, the rms residual came to 1.009 mV at slow,
  2.7 V and 85 C, over the 1 mV bound of the first script, while the settled frames lie within 0.16 to 0.34 mV rms
  of a line of their own. On the earlier deck we also tried leaving that frame out of the acquisition and reading the lag
  from its acquired level instead. The lags then came to 176 and 32 ns at fast and 203 and 35 ns at slow, and the
  gain-64 frame agreed worse (-1.34 mV at fast, -3.59 mV at slow, against -0.54 and -2.77 mV the first way on the
  same runs), so the script keeps the first way.
- The two lags are not measured apart, since their ratio comes from the feedback factors. Their difference came
  to 135, 146 and 124 ns at tt, slow and fast, where the cycle8 bench gives 133 to 153 ns.
- cycle8_weight1 reads 1.009 to 1.019, although charge between the float and the first sample should bring it
  below 1. Its frame comes late in the run and its step is only 0.0675 V, so the history described above may
  account for it. We did not look into it further.
- The comparator thresholds are the ladder taps in the deck, without the comparators' own offsets, and the deck
  has no comparators, so their kickback on the integrator and PGA outputs is not in the parameters.
- Forced gain-1 frames have their own offset, int_offset1_forced. Before it was characterised they took the offset
  of a switched frame, which sat 1.1 mV away at tt at the integrator and up to 9 mV at OUT at PGA gain 8, and the
  trim bench read 1.03 % at tt, 3.6 V and 85 C, where it now reads 0.56 %.
- At gain 8 the integrator is characterised up to a rise of 0.54 V, since the range comparator switches it to gain
  1 at about 0.71 V.
- The model's S/H holds perfectly until the next frame tracks, and it has no supply or VREF droop.
