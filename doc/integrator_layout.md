# Integrator layout

The integrator core is drawn by `layout/integrator.py`, a KLayout script that places the kit's PCells
(SG13_dev: nmosHV, pmosHV, cmim, rppd, ptap1, ntap1) and draws every wire as a rectangle or a via.
`make layout` writes `build/gds/integrator.gds`, and `make layout-plot` redraws the picture below.
The GDS is not committed.

![Integrator layout](integrator_layout.png)

## Floorplan

The PMOS devices sit in one row above a routing channel and the NMOS devices in three rows below it.
Every device terminal is strapped on Metal1 and Metal2 and sends one straight stub to its own Metal4
track in the channel: Metal3 from the PMOS row, Metal5 from the NMOS rows, and Metal5 or TopMetal1
from the capacitors above. The script checks that no two stubs of different nets come closer than the
metal spacing and stops if they do. The resistors lie horizontally in a row of their own, below the
NMOS rows and above the PMOS row, with their supply ends on Metal1 rails. Long rppd are drawn as two
or three straight pieces in series, which LVS merges.

| Block | Arrangement |
|---|---|
| feedback units | 3 x 3 field with unit 0 in the middle, units 1 to 7 and one dummy around it, and a ring of 16 dummy units; each dummy has its plates tied together and to AVSS |
| input pair MP1, MP2 | two instances each, in the order dummy, A, B, B, A, dummy, in their own NWell on `tail` |
| folding sinks MN1, MN2 | four instances each over two rows, A B B A above B A A B |
| cascodes MN3, MN4 and mirror MP5, MP6 | two instances each, A B B A |
| bias devices | one row beside the cascodes; sizes per instance in the `BIAS` table of the script |
| switches and float driver | a section of their own to the right, with separate NWells on OUT, VCMI and AVDD |
| output, hold and delay capacitors | to the right of the array; the 10 pF hold capacitor is two MIM squares in parallel, since one MIM may cover at most 5625 um2 |

A ptap1 ring surrounds the OTA and a second one the switches. Both meet AVSS where they cross the
channel, and ptap1 bars between the NMOS rows tie the substrate there too.

A finger is at most 10 um wide, so the wide devices of the schematic are drawn as several instances
with 10 um fingers: MN1 and MN2 as four of 20 fingers, MP1 and MP2 as two of 10, MN3 and MN4 as two of
12, and so on. LVS merges the parallel instances. The extraction keeps every finger as a device of its
own, which makes the extracted integrator 359 transistors against 53 in the schematic.

## Results

The figures come from `signoff run signoff/integrator.toml` in the clean-clone CI run, on the layout with the 1 pF
output capacitor.

| Figure | Value |
|---|---|
| DRC, kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | circuits match uniquely |
| area of the bounding box | 165,300 um2 (510.6 x 323.8 um) |
| wiring capacitance, all nets | 3,312 fF |
| planted open unit (tests/faults/integrator_unit_open.patch) | caught by LVS |

The OTA's open-loop DC gain on the extracted layout, lowest of the four output levels 0.6, 1.0, 1.4
and 1.75 V, is 90.9 dB at tt, 91.4 dB at the slow corner and 86.4 dB at the fast corner, against a
floor of 80 dB. The noise estimate at gain 64 with the extracted integrator is 0.42, 0.37 and 0.47 fC
at tt, slow and fast (datasheet, section Noise).

The per-net wiring capacitance of the layout of commit 2bf4ffa, with the 9 pF output capacitor drawn as two
squares, was 158, 219, 184, 186 and 130 fF on IN, OUT, foldr, foldl and vhold, against the 30, 30, 10 and 10 fF
that the schematic had estimated for IN, OUT, foldr and foldl.
