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

The runs were made on the benches, model and trim procedure of commit 738a83b, one corner after the other with
the commands that `make transfer` runs. The plot was drawn by hand from the two corners that ran, with
`python3 scripts/plot_transfer.py build/transfer doc/transfer.png TITLE tt slow`.

| Corner | Worst trimmed error | Where | Frames over 0.5 % | CPU time |
|---|---|---|---|---|
| tt (3.3 V, 25 C) | -0.088 % | 0.02 pC, range 0 | 0 | 539 s |
| slow (2.7 V, -40 C) | -5.84 % | 0.02 pC, range 0 | 55 | 533 s |
| fast (3.6 V, 85 C) | not run | characterisation failed | | 61 s until the failure |

At tt the trim point is the corner itself, so the table is fitted on the same parameters that the frames use, and
what is left is the curvature inside each range. At the slow corner the error grows as 1/Q towards the bottom of
range 0, which is an offset: the trimmed charge is 1.0 to 1.2 fC low at every charge below 0.05 pC. The model's
dark offset therefore moves between 3.3 V and 25 C and 2.7 V and -40 C by more than one trim a range can remove.
Above range 0 the slow corner stays within 0.29 %, with its largest errors in range 4 just above the 3/4 boundary.

At the fast corner the first characterisation, at 3.3 V and 25 C of the ff process, stopped in its own chain
deck with `Error: measure v1 find(AT) : out of interval` (chain_3.log), so the fast corner has no transfer and
no curve in the plot.

![Output, range and trimmed error against charge at tt and slow](transfer.png)
