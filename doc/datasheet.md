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
| START | input | DVDD | starts a frame when seen on a rising CLK edge; ignored while a frame runs |
| FORCE, FRANGE[2:0] | input | DVDD | forced range for test, sampled with START |
| RANGE[2:0] | output | DVDD | range of the held output |
| VALID | output | DVDD | high while OUT holds a finished frame that may be read |
| OVR | output | DVDD | a range decision came too late to be acted on |

## Normal operation

A frame takes 120 cycles of CLK (30 us) from the edge on which START is seen. The window of integration runs from
cycle 8 to cycle 108 (25.0 us) and is set by the two correlated double samples: the release of the PGA reset and the
opening of the PGA's input capacitor. The integrator starts each frame with all eight feedback units and floats
seven of them one cycle after the window opens, which puts it at gain 8; the charge of that first cycle is
therefore counted at gain 1, which reads 0.9 % low at gain 8 until trim. While it integrates, the range
comparator compares its output with V_RC on every falling CLK edge, and a crossing reconnects the integrator's
remaining feedback units within two cycles, which puts the integrator at gain 1 with every charge since its reset
counted once. After the window the flash counts how many of its three thresholds the acquired PGA output has passed,
the PGA amplifies by 8, 4, 2 or 1 in cycles 110 to 118, and the S/H holds from cycle 119.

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

Figures from the clean-clone CI run of commit 286dd67 (`signoff run signoff/kobalt_span.toml`). The whole-channel
benches simulate the integrator's merged extraction and every other cell as a schematic. The corners are tt (3.3 V,
25 C), slow (ss, 2.7 V, -40 C, smallest MIM) and fast (ff, 3.6 V, 85 C, largest MIM). The autorange figures are the
worst of the four charges. Supply power is judged at tt only.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| Input-referred noise at gain 64, integrator extracted (estimate) | 0.43 fC | 0.38 fC | 0.48 fC | 1.0 fC (0.6 fC stretch) |
| Gain at 12 pC against 3 pC, forced range 7 | 0.102 % | 0.076 % | 0.081 % | 0.5 % |
| PGA settling 2 us after the amplify edge, gain 8 | 0.0014 % | 0.0016 % | 0.0119 % | 0.02 % |
| Untrimmed charge error, auto-ranged, four charges | 0.68 % | 1.43 % | 0.34 % | 5 % |
| Lowest output below gain 64 | 66.9 % FS | 74.3 % FS | 60.8 % FS | at least 40 % FS |
| Highest output | 72.1 % FS | 80.2 % FS | 65.5 % FS | at most 100 % FS |
| Supply power (AVDD, DVDD and VREF) | 1.56 mW |  |  | 2.1 mW at tt |
| Phase margin, integrator | 72.1 deg | 72.1 deg | 71.5 deg | 60 deg |
| Phase margin, PGA | 80.1 deg | 79.4 deg | 80.1 deg | 60 deg |
| Phase margin, S/H | 84.3 deg | 84.0 deg | 84.5 deg | 60 deg |
| Bias start-up after AVDD reaches 90 % | 0 us | 0 us | 0 us | 20 us |

The PGA carries a 2 pF output capacitor, since the S/H input resistor hides the S/H's own load from it. Over the
ten frames of frames8 at tt the untrimmed error is 0.05 to 2.39 %, the largest for the late pulse of frame 9. In
the five fixed-seed mismatch samples at tt the outputs stay between 66.8 and 72.1 % FS with no range-code error.
A frame that stays at integrator gain 8 counts the charge of cycle 8 at gain 1 and reads 0.9 % low for that, while
the float step of the drawn integrator (3.1 fC at tt) adds to its reading.

## Noise

The input-referred noise at gain 64 is an estimate from .noise through the CDS transfer, since ngspice has no
periodic noise analysis. The noise bench reads the charge that the PGA units hold when Cc opens at the second CDS
sample, which is the charge that the amplify phase moves to the output, and sorts the contributions by the nets
of each device. The figures below come from the noise bench of `signoff/kobalt_span.toml` in the clean-clone CI
run of commit 286dd67, with the integrator extracted and the PGA and bias cell as schematics.

| Contribution, fC rms | tt | slow | fast |
|---|---|---|---|
| input pair | 0.32 | 0.28 | 0.35 |
| folding sinks and their resistors | 0.25 | 0.22 | 0.28 |
| bias cell and the integrator's bias branches | 0.08 | 0.08 | 0.09 |
| PGA amplifier | 0.07 | 0.06 | 0.08 |
| switches of the integrator and PGA | 0.03 | 0.02 | 0.03 |
| tail, cascodes and mirror | 0.10 | 0.09 | 0.11 |
| total | 0.43 | 0.38 | 0.48 |

The sink resistors alone give 0.15, 0.13 and 0.17 fC of the sinks' share. The contributions add in power, and
a 1 pF capacitor on the integrator output sets the noise band at gain 8 (doc/failures.md gives the trade against
settling after late light).

## Reading the output

VALID rises at cycle 119 together with RANGE and OVR. OUT may be read while VALID is high, which is for 40 cycles
(10 us), or until the S/H tracks again at cycle 111 of the next frame if that comes first. The hold capacitor
droops, so a read after VALID has fallen is not specified. RANGE and OVR keep their values until the next frame
updates them.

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
