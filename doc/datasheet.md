# Kobalt-span datasheet

Kobalt-span is one auto-ranging charge channel for a 25 pF photodiode on IHP SG13G2. A charge integrator turns the
photodiode charge into a voltage at gain 1 or 8, a charge-redistribution PGA multiplies the correlated-double-sampled
result by 1, 2, 4 or 8, and a flip-around sample and hold drives the 4 pF input of a SAR ADC. A latched range
comparator drops the integrator to gain 1 while it integrates, and a three-threshold flash picks the PGA gain once
the window has closed. The eight ranges run from gain 1 (up to 12 pC) to gain 64 (up to 0.2 pC).

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 2.7 to 3.6 V | analog supply and ground, photodiode anode |
| DVDD, DVSS | supply | 1.08 to 1.32 V | sequencer and level-shifter inputs |
| VREF | input | analog | 2.000 V reference through at most 50 ohm; about 20 uA static and charge pulses in amplify |
| IN | input | analog | photodiode cathode |
| OUT | output | analog | held output, VREF at zero charge, falling by 1.2 V at full scale |
| CLK | input | DVDD | 4 MHz |
| RST_N | input | DVDD | asynchronous reset, low active; the frame restarts from reset |
| START | input | DVDD | starts a frame when seen on a rising CLK edge; ignored while a frame runs, except on the edge that ends its last cycle, which starts the next frame at once |
| FORCE, FRANGE[2:0] | input | DVDD | forced range for test, sampled with START |
| RANGE[2:0] | output | DVDD | range of the held output |
| VALID | output | DVDD | high while OUT holds a finished frame that may be read |
| OVR | output | DVDD | a range decision came too late to be acted on |
| LED | output | DVDD | high in cycles 10 to 95 of each frame, when a pulsed light source may be on |

## Normal operation

A frame takes 120 cycles of CLK (30 us) from the edge on which START is seen. The window of integration runs from
cycle 8 to cycle 108 (25.0 us) and is set by the two correlated double samples: the release of the PGA reset and the
opening of the PGA's input capacitor. The integrator starts each frame with all eight feedback units and floats
seven of them on the edge that opens the window, about 3 ns before the PGA releases its reset, which puts it at
gain 8 for the whole window. While it integrates, the range
comparator compares its output with V_RC on every falling CLK edge, and a crossing reconnects the integrator's
remaining feedback units within two cycles, which puts the integrator at gain 1 with every charge since its reset
counted once. After the window the flash counts how many of its three thresholds the acquired PGA output has passed,
latching once, on the falling edge in cycle 108. The PGA amplifies by 8, 4, 2 or 1 in cycles 110 to 118, and the
S/H holds from cycle 119. A START seen on the edge that ends cycle 119 starts the next frame at once, so frames
can follow each other every 120 cycles.

RANGE = {integrator at gain 1, PGA code}. The output stands for the charge

    Q = (VREF - OUT) x C_f / G_PGA

with C_f = 1.5 pF for ranges 0 to 3 and 12 pF for ranges 4 to 7 (both scale with the MIM density, which trim
calibrates), and G_PGA = 8, 4, 2, 1 for PGA codes 0 to 3.

| RANGE | Integrator | PGA | Gain | Charge (pC, typical MIM) | Output (FS) |
|---|---|---|---|---|---|
| 0 | 1 unit | x8 | 64 | 0 to 0.2025 | 0 to 0.9 |
| 1 | 1 unit | x4 | 32 | 0.2025 to 0.405 | 0.45 to 0.9 |
| 2 | 1 unit | x2 | 16 | 0.405 to 0.81 | 0.45 to 0.9 |
| 3 | 1 unit | x1 | 8 | 0.81 to 1.08 (1.19 for steady light) | 0.45 to 0.66 |
| 4 | 8 units | x8 | 8 | 1.08 (1.19) to 1.62 | 0.6 to 0.9 |
| 5 | 8 units | x4 | 4 | 1.62 to 3.24 | 0.45 to 0.9 |
| 6 | 8 units | x2 | 2 | 3.24 to 6.48 | 0.45 to 0.9 |
| 7 | 8 units | x1 | 1 | 6.48 to 12 | 0.45 to 0.83 |

## Performance

Figures from the clean-clone CI run of commit adeb575 (`signoff run signoff/kobalt_span.toml`), and the rows
marked "model" from that of commit ce3cd35, whose circuit is the same. The whole-channel
benches simulate the integrator's merged extraction and every other cell as a schematic. The corners are tt (3.3 V,
25 C), slow (ss, 2.7 V, -40 C, smallest MIM) and fast (ff, 3.6 V, 85 C, largest MIM). The autorange figures are the
worst of the four charges. Supply power is judged at tt only.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Input-referred noise at gain 64, integrator extracted (estimate) | 0.73 fC | 0.63 fC | 0.83 fC | 1.0 fC (0.6 fC stretch) |
| Gain at 12 pC against 3 pC, forced range 7 | 0.095 % | 0.045 % | 0.096 % | 0.5 % |
| PGA settling 2 us after the amplify edge, gain 8 | 0.0014 % | 0.0017 % | 0.0119 % | 0.02 % |
| Untrimmed charge error, auto-ranged, four charges | 0.44 % | 1.26 % | 0.58 % | 5 % |
| Lowest output below gain 64 | 66.8 % FS | 74.2 % FS | 60.7 % FS | at least 40 % FS |
| Highest output | 71.9 % FS | 80.0 % FS | 65.5 % FS | at most 100 % FS |
| Supply power (AVDD, DVDD and VREF) | 1.55 mW |  |  | 2.1 mW at tt |
| Phase margin, integrator | 72.1 deg | 72.1 deg | 71.5 deg | 60 deg |
| Phase margin, PGA | 80.1 deg | 79.4 deg | 80.1 deg | 60 deg |
| Phase margin, S/H | 84.3 deg | 84.0 deg | 84.5 deg | 60 deg |
| Bias start-up after AVDD reaches 90 % | 0 us | 0 us | 0 us | 20 us |
| Model against the transistor frame, worst of 9.6, 2.592 and 0.162 pC (model) | 0.051 % FS | 0.166 % FS | 0.132 % FS | 0.3 % FS |
| Lowest output below gain 64, 16-charge sweep (model) | 47.7 % FS | 52.6 % FS | 46.7 % FS | at least 40 % FS |
| Highest output, 16-charge sweep (model) | 83.5 % FS | 92.8 % FS | 89.9 % FS | at most 100 % FS |
| Range mismatch after trim, worst of 2.7 and 3.6 V at -40 and 85 C (model) | 0.63 % | 1.07 % | 0.70 % | 0.5 % (0.2 % stretch) |

The PGA carries a 2 pF output capacitor, since the S/H input resistor hides the S/H's own load from it. Over the
ten frames of frames8 at tt the untrimmed error is 0.11 to 2.44 %, the largest for the late pulse of frame 9. In
the five fixed-seed mismatch samples at tt the outputs stay between 66.7 and 72.0 % FS with no range-code error.
The pulsed frame at tt, 0.162 pC following LED 500 ns late with AVDD drooping 100 mV, reads range 0 with an
untrimmed error of 0.39 %. The model's rows take their parameters from transistor decks of the blocks at each
corner ([doc/model.md](model.md)). The trim row misses its limit at 8 of its 12 conditions with light timed by LED
at the boundary of ranges 3 and 4, since a trim on steady light takes the gain-8 loop's lag into the slopes of
ranges 0 to 3 (section Light in the first cycle of the window); the procedure and its files are in
[doc/trim.md](trim.md).

### Dark offset

When the seven units float, their switches' control edges put a fixed charge on the summing node: 3.09, 1.69 and
3.52 fC referred to the input at tt, slow and fast on the drawn integrator (row integrator_float_step of
`signoff/integrator.toml`, same CI run). With the units floating before the first CDS sample most of it is in
both samples and cancels, and what is left is the offset of about 1 mV that the PGA units take while the
integrator settles from the edge (section Light in the first cycle of the window). The dark offset of a range is
therefore not the float step itself, and it was not measured at each corner as a dark frame of its own.

Trim's offset per range, fitted on forced frames ([doc/trim.md](trim.md)), removes what is left in ranges 0 to 3.
In ranges 4 to 7 an auto-ranged frame floats its units and reconnects them on the range decision, while a forced
frame keeps them connected, and the two dark steps differ by about 13 fC at the input (1.1 mV at the integrator at
tt on the model of commit ce3cd35, whose parameters come from the transistor blocks). After a trim on forced
frames, an auto-ranged frame therefore reads about 1.1 % low at the bottom of range 4 and 0.8 % at the bottom of
range 5, less as the charge grows (`make transfer`, [doc/transfer.md](transfer.md)). A system that needs better
must add that step to the offset of ranges 4 to 7. The dark offset of range 0 also moves between the trim point
(3.3 V, 25 C) and the corners' supply and temperature, by 0.29 fC at slow and 0.58 fC at fast on the same model.

## Noise

The input-referred noise at gain 64 is an estimate from .noise through the CDS transfer, since ngspice has no
periodic noise analysis. The integrator's seven units float a few ns before the first CDS sample, so the charge
they freeze is common to both samples and cancels. The first sample then takes the summing node as the gain-1
loop left it, and the second the gain-8 loop at the end of the window. The noise bench therefore runs .noise
twice: at gain 8 for the charge that the PGA units hold when Cc opens, and at gain 1 for the first sample's
quantity in the same units. Each device's two densities are combined with the weight
d1^2 + d2^2 - 2 d1 d2 cos(2 pi f T), T = 25 us, and the contributions are sorted by the nets of each device. The
first sample takes each floating plate at the integrator output, which reads high above some 50 MHz, where the
unit switches no longer let the plates follow it. The figures below come from the noise bench of
`signoff/kobalt_span.toml` (`signoff sim`, one corner a run, branch float), with the integrator extracted and the
PGA and bias cell as schematics.

| Contribution, fC rms | tt | slow | fast |
|---|---|---|---|
| input pair | 0.45 | 0.40 | 0.51 |
| folding sinks and their resistors | 0.38 | 0.33 | 0.43 |
| bias cell and the integrator's bias branches | 0.13 | 0.12 | 0.15 |
| PGA amplifier | 0.07 | 0.06 | 0.08 |
| switches of the integrator and PGA | 0.03 | 0.02 | 0.03 |
| tail, cascodes and mirror | 0.40 | 0.33 | 0.47 |
| total | 0.73 | 0.63 | 0.83 |
| both samples at gain 8, as before the float moved | 0.43 | 0.38 | 0.48 |
| the float's share (power between the two) | 0.59 | 0.51 | 0.68 |
| total with the first sample cut at 30 MHz | 0.63 | 0.55 | 0.70 |

The integrator's own configuration (`signoff/integrator.toml`) reads 0.72, 0.62 and 0.82 fC. The float's
share is the noise of the gain-1 loop's wider band, taken at the first sample with the gain-8 noise gain; moving
the float before the first sample moved it from the frozen charge into the first sample rather than removing
it, so the 0.6 fC stretch is missed at every corner. Between 100 kHz and 10 MHz the combination holds about twice
the power of the gain-8 estimate. The sink resistors alone give 0.23, 0.20 and 0.26 fC of the sinks' share, and a
1 pF capacitor on the integrator output sets the noise band at gain 8 (doc/failures.md gives the trade against
settling after late light).

### Light in the first cycle of the window

The units float on the edge of the first CDS sample, and the PGA delays its release so that it comes 2.9 to
3.1 ns after the float, so light in cycle 8 is counted in full at gain 8. The cycle8 bench of
`signoff/kobalt_span.toml` measures, on the integrator and PGA with their level shifters, the weight of 0.162 pC
delivered in the last 230 ns of cycle 8 against the same charge after the float, and the reading of steady light
against the window from the PGA's release, referred to a 25 us window (`signoff sim`, one corner a run).
The figures before the change come from scratch runs of the same deck on the PGA and sequencer of
commit 4908122, with the units floating at cycle 9.

| Figure | tt | slow | fast |
|---|---|---|---|
| Weight of light in cycle 8 at gain 8, float at cycle 9 (before) | 0.311 | 0.325 | 0.293 |
| Weight of light in cycle 8 at gain 8, float before the first sample | 1.0002 | 0.9999 | 1.0000 |
| Float to PGA release, at the switches' gates | 2.88 ns | 2.92 ns | 3.06 ns |
| Steady light against light timed by LED, frames at gain 8 | -0.57 % | -0.61 % | -0.53 % |
| Steady light against light timed by LED, frames that switch to gain 1 | +0.02 % | +0.02 % | +0.02 % |
| Difference across the 3/4 boundary (before: 1.50, 1.54 and 1.46 %) | 0.60 % | 0.63 % | 0.55 % |

What steady light still loses at gain 8 is the gain-8 loop's lag at the second sample: light that still flows
then has some 140 ns' worth of its charge on the photodiode, not yet integrated, against much less at the first
sample, where the loop still has its gain-1 bandwidth. Light timed by LED has ended and settled by then. A trim
on steady light therefore leaves light timed by LED about 0.6 % high in ranges 0 to 3.

The float, 3 ns before the first sample, also puts an offset of about 1 mV on the PGA units, since the
integrator has not settled from its edge when the PGA samples (scratch dark runs of the cycle8 deck at tt).
With the change the auto-ranged frames at tt read 0.162 pC 0.33 % low (0.68 % before) and 2.592 pC 0.27 % low
(0.06 % high before); trim's offset per range removes the difference.

## Pulsed light and the supply

The LED output is high from the start of cycle 10 to the start of cycle 96 of each frame. A pulsed light source
must be on only while LED is high, and its light may follow LED by up to 500 ns. Light before the window is not
counted, and light after cycle 98 comes after the last range decision.

AVDD must be the same at both CDS samples (cycles 8 and 108), since the integrator passes a part of it to the
output. A step of AVDD between the two samples moves the held charge by the figures below, at gain 64 and referred
to the input. A droop that has recovered before the second sample cancels. LED falls 3 us before the second
sample, so the droop of an LED driver that turns its light off up to 500 ns later has 2.5 us to recover.
A ripple on AVDD is weighted by the CDS transfer |2 sin(pi f T)| with T = 25 us, which reaches 2 from 20 kHz up.

| Figure | tt | slow | fast |
|---|---|---|---|
| Held charge per volt of AVDD step between the CDS samples | 21.6 fC/V | 20.1 fC/V | 21.1 fC/V |
| Held charge per volt of AVDD ripple, worst from 10 Hz to 10 MHz | 102 fC/V at 6.3 MHz | 107 fC/V at 5.6 MHz | 100 fC/V at 6.3 MHz |

These come from the AC transfer of the noise bench's circuit with the source on AVDD (`signoff sim
signoff/kobalt_span.toml supply` at each corner, integrator extracted). The step figure is the transfer between
300 Hz and 1 kHz, where it is flat. A 10 mV difference between the samples is thus about 0.2 fC, 0.13 % of a
0.162 pC reading.

One frame of 0.162 pC that follows LED 500 ns late with 30 ns edges, while AVDD is 100 mV lower during the light,
read range 0 and 0.98 % high untrimmed at tt (`signoff sim signoff/kobalt_span.toml pulsed --corner tt`, the rows
pulsed_codes and pulsed_error). Its droop ends 2.45 us before the second sample, and a copy of the run without
the droop read OUT 0.095 mV lower, 0.018 fC at the input, so the droop cancelled. The same frame at slow, outside
the rows, read range 0 and 0.28 % high.

## Reading the output

VALID rises at cycle 119 together with RANGE and OVR. OUT may be read while VALID is high, which is for 40 cycles
(10 us), or until the S/H tracks again at cycle 111 of the next frame if that comes first. The hold capacitor
droops, so a read after VALID has fallen is not specified. The whole-channel figures hold for a SAR whose 4 pF
input is cleared to 0 V and then connected to OUT through 200 ohm for at least 1 us after VALID rises, as in the
benches that made them, which read the SAR input at the end of that 1 us. RANGE and OVR keep their values until
the next frame updates them.

OVR is raised when the range comparator crossed V_RC after the decision deadline (cycle 99) while the integrator was
still at gain 8, or at any time in a frame forced to gain 8. Such a frame may have clipped. An OVR frame whose
output lies within 0.9 FS is sound and reads in its range like any other frame, and an OVR frame with the output
past 0.9 FS has clipped and must be discarded. The range comparator trips at 0.6 FS of the integrator at gain 8,
which is 1.08 pC, but a decision is acted on only up to cycle 99. Steady light crosses V_RC by cycle 99 only from
1.08/0.91 = 1.19 pC per window at the typical MIM density (1.07 pC at the slow corner and 1.31 pC at the fast one),
so steady light between 1.08 and 1.19 pC raises OVR on sound range-3 frames. Light that arrives after cycle 99 at gain 8 clips when it
exceeds about 0.7 pC.

## Test mode

With FORCE high at START, FRANGE[2] sets the integrator gain for the whole window (1 for gain 1) and FRANGE[1:0] sets
the PGA code. The range comparator is not acted on in a forced frame, and a crossing at forced gain 8 raises OVR.
