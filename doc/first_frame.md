# First frame after power-up

Every whole-circuit bench that runs one frame reads the first frame after power-up. In that frame the V_CMI hold
capacitor, the photodiode's 25 pF and the S/H's 2 pF are charged for the first time, so a frame that follows
another one could read differently. The agree row compares the model with such a first frame, and at gain 64 a
shift of 26 uV between the two CDS samples already uses its whole budget. We therefore compare the same charge
in the first frame and in the frame after it, once and outside CI.

## How it is run

`benches/first_frame.sp` runs two back-to-back auto-ranged frames of the same charge, 0.162 pC unless another is
given, from a power-up at 0 V as in every whole-circuit deck. `benches/frames.tcl first` prints the range and
OUT of both frames and the difference, later frame minus first, in mV and in % of FS. A differing or undecided
range fails the run.

    make first-frame                 # tt and the fast corner, 0.162 pC
    make first-frame Q_FIRST=2.592

We chose 0.162 pC because it is the gain-64 charge of the agree row, where a shift at the integrator counts 64
times at OUT.

## Results

The two `signoff sim` runs that `make first-frame` makes, on the circuits of commit 0dca7c5 (schematic, each run
beside one other run).

| Corner | Range | OUT, first frame | OUT, later frame | Difference | CPU time |
|---|---|---|---|---|---|
| tt | 0 | 1.14949 V | 1.14955 V | +0.06 mV, +0.005 % FS | 18.2 min |
| fast | 0 | 1.22893 V | 1.22894 V | +0.01 mV, +0.001 % FS | 22.4 min |

The frame records carry six significant digits, so the differences are good to about 10 uV (0.001 % FS). At
both corners the first frame reads within 0.005 % FS of the later one, well inside the 0.3 % FS of the agree row,
so the single-frame benches stand for a frame in steady operation at this charge.

## The swing reference frame

The swing row takes its 0 pC reference from the first frame after power-up. Before the S/H input resistor was
added, a swing run at the fast corner with a leading 0 pC frame (0, 0, 3 and 12 pC) read the first and the
second 0 pC frame at the same OUT, 1.99833 V, to the last recorded digit, and so did the same run at ff, 2.7 V,
85 C (1.99849 V). The 0.56 % that the swing row read at the fast corner did not come from the first frame. Its
cause was the S/H's input capacitor, which starts each acquisition from the previous frame's held level. At gain
1 its charge lifted the PGA summing node far enough above VREF to forward-bias the reset switch's junctions.
