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

The track order keeps the float controls away from the nodes that hold charge while the units float: the
seven plates, IN and the V_CMI hold node. close, close_b and the float driver's nets take the lowest tracks,
so the gate stubs of the NMOS unit switches and dummies are about 9 um long, and close_b has a second track at
the top of the channel for the PMOS gates. The two close_b tracks meet on the driver's own stub, and a second
AVSS track between IN and OUT is joined to the AVSS stubs that cross it. Between each unit switch's gate stub
and its plate stub runs a grounded stub, from the switch row's substrate bar on Metal5 or down from the gate on
Metal3, as far as that AVSS track, so that it also parts the switch's two channel stubs. The float driver's PMOS
devices sit to the right of the unit switches, so that no driver track crosses a plate stub.

OUT is kept from the floating plates as well, since at gain 8 any capacitance from OUT to a plate adds to the
feedback through that plate's unit. The unit switches alternate in direction, so that their OUT stubs stand in
pairs and no plate stub has an OUT stub beside it, and the reset switches sit at the left end, where the IN
track ends. In the PMOS row, whose NWell is on OUT, Metal2 and Metal1 tabs from each grounded stub lie under the
plate stub and its jog. In the array, OUT's lane runs between two grounded lanes in the gap left of the OUT
unit, a grounded Metal5 frame lies in the gaps along the unit's other three sides, and OUT's branch to the unit
runs below the top plates' bridge.

| Block | Arrangement |
|---|---|
| feedback units | 3 x 3 field with unit 0 in the middle, units 1 to 7 and one dummy around it, and a ring of 16 dummy units; each dummy has its plates tied together and to AVSS |
| input pair MP1, MP2 | two instances each, in the order dummy, A, B, B, A, dummy, in their own NWell on `tail` |
| folding sinks MN1, MN2 | four instances each over two rows, A B B A above B A A B |
| cascodes MN3, MN4 and mirror MP5, MP6 | two instances each, A B B A |
| bias devices | one row beside the cascodes; sizes per instance in the `BIAS` table of the script |
| switches and float driver | a section of their own to the right, with separate NWells on OUT, VCMI and AVDD |
| output and hold capacitors | to the right of the array; the 10 pF hold capacitor is two MIM squares in parallel, since one MIM may cover at most 5625 um2 |
| delay capacitor of the float driver | above the driver's resistor, at the right edge |

A ptap1 ring surrounds the OTA and a second one the switches. Both meet AVSS where they cross the
channel, and ptap1 bars between the NMOS rows tie the substrate there too.

A finger is at most 10 um wide, so the wide devices of the schematic are drawn as several instances
with 10 um fingers: MN1 and MN2 as four of 20 fingers, MP1 and MP2 as two of 10, MN3 and MN4 as two of
12, and so on. LVS merges the parallel instances. The extraction keeps every finger as a device of its
own, which makes the extracted integrator 359 transistors against 53 in the schematic.

## Results

The figures come from `signoff run -j 2 signoff/integrator.toml` on the layout with OUT shielded from the
plates, and from `signoff extract signoff/integrator.toml integrator` for the capacitances. The rows of earlier
layouts name their own state.

| Figure | Value |
|---|---|
| DRC, kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | circuits match uniquely |
| area of the bounding box | 168,900 um2 (519.0 x 325.4 um) |
| wiring capacitance, all nets | 3,407 fF |
| planted open unit (tests/faults/integrator_unit_open.patch) | caught by LVS |

The OTA's open-loop DC gain on the extracted layout, lowest of the four output levels 0.6, 1.0, 1.4
and 1.75 V, is 90.9 dB at tt, 91.4 dB at the slow corner and 86.4 dB at the fast corner, against a
floor of 80 dB. The noise estimate at gain 64 with the extracted integrator is 0.42, 0.37 and 0.47 fC
at tt, slow and fast.

The float step is the charge that the float edge of the seven units leaves on the summing node, read by the
float_step bench as an output step at gain 8 and referred to the input through the step of a 0.162 pC test
charge. It is held to 4 fC, half of the 5 % of reading that the untrimmed error row allows at the gain-64 test
charge.

| Float step, fC | tt | slow | fast |
|---|---|---|---|
| layout before the shields | -152.2 | not run | not run |
| shielded layout | 3.02 | 1.62 | 3.45 |
| OUT also shielded from the plates | 3.09 | 1.69 | 3.52 |
| schematic | 0.38 | -0.21 | 0.01 |

The same bench's 0.162 pC test step gives the feedback capacitance at gain 8. Before OUT was shielded from the
plates it read 103.86 mV at tt on the extraction against 107.60 mV on the schematic, 54 fF of extra feedback.
`signoff sim signoff/integrator.toml float_step --corner X`, with `--schematic` for the reference, now gives:

| Test step, mV | tt | slow | fast |
|---|---|---|---|
| extraction | 107.17 | 118.82 | 97.547 |
| schematic | 107.60 | 119.31 | 97.904 |
| difference | -0.40 % | -0.41 % | -0.36 % |

| Pair | Before, fF | After, fF |
|---|---|---|
| OUT to plate 2 and plate 7, the units above and below OUT | 16.2 and 13.7 | 0.57 and 0.87 |
| OUT to each of the other plates | 4.2 to 6.0 | 0.64 to 0.81 |
| OUT to IN | 5.4 | 3.9 |
| OUT to the seven plates and IN | 59.1 | 8.9 |

About 3 fF of OUT to IN is the unit's own top plate fringing onto its bottom plate, which every unit has (2.9 to
3.6 fF from each plate to IN), so it scales the units alike.

The wiring capacitance between the float controls and the nodes that hold charge while the units float, before
and after the shields:

| Pair | Before, fF | After, fF |
|---|---|---|
| close_b to each plate | 5.5 to 6.2 | 0.12 to 0.26 |
| close to each plate | 2.1 to 2.2 | 0.11 to 0.14 |
| float_rc to IN | 8.0 | 0 |
| float_rc to vhold | 12.0 | 0 |
| IN to OUT | 35.1 | 5.4 |
| vhold to the plates | 33.2 | 11.7 |

What is left of the float step on the layout comes from the extracted devices rather than the wiring
(doc/failures.md). The extraction writes pre_layout=0, with which the kit's models drop part of the gate
overlap, so the dummies and PMOS unit switches cancel less of the NMOS switches' charge than on the schematic.

The per-net wiring capacitance of the layout of commit 2bf4ffa, with the 9 pF output capacitor drawn as two
squares, was 158, 219, 184, 186 and 130 fF on IN, OUT, foldr, foldl and vhold, against the 30, 30, 10 and 10 fF
that the schematic had estimated for IN, OUT, foldr and foldl.
