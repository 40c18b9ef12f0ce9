# Trimmed transfer of the model

The transfer bench shows what a user reads after production trim. It runs the real-number model over 200 charges,
log-spaced from 0.02 to 12 pC, auto-ranged with steady light at the corner's supply and temperature. The trim of
the corner's process is applied to every frame, so that the plot shows the error left after trim across all eight
ranges and not only at the boundaries that the trim row checks.

## How it is run

    make transfer

For each of tt, slow and fast, `make transfer` runs
`signoff sim signoff/kobalt_span.toml transfer --corner X --out build/transfer/X`, and then
`scripts/plot_transfer.py` draws output, range and trimmed error against charge into `doc/transfer.png`. No row
reads the bench, so it stays outside CI.

In each run `benches/transfer.tcl` characterises the blocks twice, as the trim bench does. At 3.3 V and 25 C of
the corner's process it runs forced frames at 0.5 and 0.9 of each range's upper boundary and fits the trim table
with `scripts/trim.py fit`. At the corner's own supply and temperature it runs the 200 auto-ranged frames, and
`scripts/trim.py charge` turns each output into a trimmed charge. `transfer.csv` in the run folder holds, for each
frame, the charge, the range, OVR, the output in % of FS, the trimmed charge and its error of reading. The bench
prints the worst error as `max_trimmed_err_pct`.

## Results

The runs were made with `make transfer` on commit ce3cd35, the three corners side by side, and the plot below is
its own. CPU time is user plus system of each `signoff sim`, with /usr/bin/time.

| Corner | Range 0 | Ranges 1 to 3 | Range 4 | Ranges 5 to 7 | Frames over 0.5 % | CPU time |
|---|---|---|---|---|---|---|
| tt (3.3 V, 25 C) | -0.12 % at 0.02 pC | within 0.01 % | -1.11 % at 1.19 pC | -0.81 % at 1.64 pC | 25 of 200 | 397 s |
| slow (2.7 V, -40 C) | -1.46 % at 0.02 pC | -0.25 % at 0.756 pC | -1.07 % at 1.08 pC | -0.97 % at 1.49 pC | 66 of 200 | 390 s |
| fast (3.6 V, 85 C) | +2.91 % at 0.02 pC | +0.22 % at 0.917 pC | -1.20 % at 1.31 pC | -0.74 % at 1.80 pC | 69 of 200 | 372 s |

Each figure is the worst trimmed error of reading in those ranges and the charge where it lies. In ranges 0 to 3 at
tt the table is fitted on the same parameters that the frames use, and what is left is the curvature inside each
range. At the slow and fast corners the error grows as 1/Q towards the bottom of range 0, which is an offset that
trim cannot remove: the model's dark offset moves between 3.3 V and 25 C and the corner's supply and temperature
by 0.29 fC at slow and 0.58 fC at fast.

In ranges 4 to 7 every corner reads about 1.1 % low at the bottom of range 4 and less as the charge grows. The
trim is fitted on forced-range frames, whose units never float, while an auto-ranged frame in these ranges floats
its units and reconnects them on the range decision. The model's integrator steps of the two kinds of dark frame
differ by 1.1 mV at tt (int_offset1 against int_offset1_forced), about 13 fC at the input, and the trim takes the
forced frames' offset into the table. The transistor frames show the same split: the autorange frame of 9.6 pC and
the swing bench's forced range-7 frames of the clean-clone CI run of commit adeb575 agree with the model within
0.93 mV each. The trim row compares forced frames only, so it does not see this, and auto-ranged frames of ranges
4 to 7 need an offset of their own after trim (doc/failures.md, Model, characterisation and trim).

At the fast corner the characterisation at 3.3 V and 25 C of the ff process stopped with "timestep too small" with
its first two ways of starting and ran through with the third (a 1 Tohm shunt at every node).

![Output, range and trimmed error against charge at tt, slow and fast](transfer.png)
