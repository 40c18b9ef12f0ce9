# Trim procedure

Each range gets its own slope and offset, so that every range reads the same charge for the same light. Trim is taken at 3.3 V and 25 C. The tester forces each range in turn (FORCE and FRANGE) and reads frames at two charges, 0.5 and 0.9 of the range's upper boundary at the corner's MIM density. `scripts/trim.py` fits a straight line through each range's frames by least squares,

    out_v = offset_v + slope_v_per_pc x charge_pc

and the trimmed charge of a frame is then (out_v - offset_v) / slope_v_per_pc with the coefficients of its RANGE. The slopes are negative, since OUT falls from VREF as charge grows. The offset also takes up the dark offset of each range, so a trimmed dark frame reads zero.

| Command | Does |
|---|---|
| `python3 scripts/trim.py fit RECORDS.csv TABLE.csv` | fits the eight ranges and writes the table |
| `python3 scripts/trim.py charge TABLE.csv RECORDS.csv OUT.csv` | copies the records and adds `charge_trimmed_pc` |
| `python3 scripts/trim.py mismatch TABLE.csv RECORDS.csv` | prints the worst boundary mismatch of boundary frames |

The same functions (`fit`, `read_table`, `trimmed_charge`, `boundary_pairs`, `mismatch`) can be imported from the script.

## Boundary mismatch

After trim we check how well neighbouring ranges agree. At each of the seven boundaries a frame is forced in both adjacent ranges at the boundary charge, and the figure is

    mismatch_pct = 100 x max |Q_b / Q_b+1 - 1|

over the boundaries and over both kinds of light (steady, and light timed by the LED output), where Q_b is the trimmed charge of the range-b frame. `mismatch` prints this as `mismatch_pct = X` and names the worst boundary and light on a second line, which carries no `=`.

## File formats

Frame records are CSV with a header line. Columns are found by name, in any order, and other columns are ignored.

| Column | Used by | Content |
|---|---|---|
| range | all | RANGE of the frame, 0 to 7 |
| charge_pc | fit, mismatch | charge of the frame in pC |
| out_v | all | held output in V |
| boundary | mismatch | boundary 0 to 6, between ranges b and b + 1 |
| light | mismatch, optional | `steady` (the default) or `led` |

For `mismatch`, every boundary must have exactly one frame of each of its two ranges for every light that appears in the file.

The table is CSV with exactly eight rows, ranges 0 to 7 in order, and ten significant digits.

| Column | Content |
|---|---|
| range | 0 to 7 |
| slope_v_per_pc | slope in V/pC, negative |
| offset_v | output at zero charge in V |

## Errors

The script stops with a message on stderr and exit status 1, and writes no output file, for a missing or empty file, a missing column, a non-numeric or non-finite field, a range outside 0 to 7, a range with fewer than two distinct charges, a zero or non-finite slope, a table without all eight ranges, and a boundary that lacks one of its sides or has one twice. A wrong number of arguments gives the usage and exit status 2.

## Worked example

The records in `tests/cases/trim/records.csv` were typed from slopes of -G/12 V/pC and offsets of 2 V less (range + 1) mV. For range 0 they hold

| range | charge_pc | out_v |
|---|---|---|
| 0 | 0.10125 | 1.459 |
| 0 | 0.18225 | 1.027 |

so the slope is (1.027 - 1.459) / (0.18225 - 0.10125) = -5.333333333 V/pC and the offset is 1.459 + 5.333333333 x 0.10125 = 1.999 V. `trim.py fit` writes exactly these in the table's first row. A range-0 frame that reads 1.2 V is then (1.2 - 1.999) / -5.333333333 = 0.1498125 pC.

In `tests/cases/trim/boundary.csv` every boundary frame is exact except the range-3 frame at boundary 3, which reads 1.27456 V instead of 1.276 V. Range 3 then gives (1.27456 - 1.996) / -0.6666666667 = 1.08216 pC and range 4 gives 1.08 pC, and `trim.py mismatch` prints

    mismatch_pct = 0.2
    worst at boundary 3 between ranges 3 and 4 with steady light

## Tests

`tests/trim_test.py` runs in `make check`. It fits synthetic frames made from known coefficients and checks:

| Case | Tolerance |
|---|---|
| exact frames with unequal coefficients, in both orders of the ranges | 1e-12 of the slope, 1e-12 V |
| the table written by `fit` | 1e-9, from its ten digits |
| 0.5 mV rms of seeded noise on 40 frames at each charge | five standard errors of each least-squares coefficient |
| 3.0 fC of offset in every range, 14.5 mV at gain 64 | 1e-12 |
| the typed known answer above | 1e-9, and the table's text |
| worst boundary and worst light, with unequal values in both orders and both signs | 1e-9 % |
| compression y = x (1 - a x) that is zero at the trim point and 1 %/FS at the corner | 1e-9 % of the hand value |
| every bad input in the list above | must fail and write nothing |

The compression cases trim on linear frames and measure the boundaries with a = 1 %/FS. At the PGA output the lower range of each boundary sits at 0.9 FS and the upper at 0.45 FS, so the mismatch is 0.45 / 99.55 = 0.452 % at every boundary except 3. At the integrator output only boundary 3 changes gain, with 0.6 FS against 0.075 FS, and the mismatch there is 0.525 / 99.925 = 0.525 %. A trim on two charges a range can't remove either, which is why the model carries each block's quadratic term.
