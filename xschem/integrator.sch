v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=AVSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VCMI}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=IN}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUT}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=RST}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=RST_B}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=TRACK}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=TRACK_B}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=FLOAT}
T {Charge integrator} -400 -520 0 0 0.50 0.50 {}
T {Bias from IBIAS} 0 -490 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MNB0
l=4u
w=50u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=srcb0}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=AVSS}
T {bias diode, 5 uA at the sink density} -60 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 -400 0 0 {name=RNB0
w=0.5u
l=38.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 -430 0 0 {name=l5 sig_type=std_logic lab=srcb0}
C {lab_pin.sym} 420 -370 0 0 {name=l6 sig_type=std_logic lab=AVSS}
T {20 kohm, 0.1 V like the sinks} 360 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -400 0 0 {name=MNB1
l=4u
w=200u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -430 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -400 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 -370 0 1 {name=l9 sig_type=std_logic lab=srcb1}
C {lab_pin.sym} 860 -400 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {20 uA to the PMOS diode} 780 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1260 -400 0 0 {name=RNB1
w=2u
l=38.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1260 -430 0 0 {name=l11 sig_type=std_logic lab=srcb1}
C {lab_pin.sym} 1260 -370 0 0 {name=l12 sig_type=std_logic lab=AVSS}
T {5 kohm, 0.1 V} 1200 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 -400 0 0 {name=MPB0
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 -370 0 1 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1660 -400 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 -430 0 1 {name=l15 sig_type=std_logic lab=srcpb0}
C {lab_pin.sym} 1700 -400 0 1 {name=l16 sig_type=std_logic lab=AVDD}
T {PMOS diode, 20 uA} 1620 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 -400 0 0 {name=RPB0
w=1u
l=57.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -430 0 0 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2100 -370 0 0 {name=l18 sig_type=std_logic lab=srcpb0}
T {15 kohm, 0.3 V like the tail} 2040 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MPB1
l=2u
w=5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l19 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 -140 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -170 0 1 {name=l21 sig_type=std_logic lab=srcpb1}
C {lab_pin.sym} 20 -140 0 1 {name=l22 sig_type=std_logic lab=AVDD}
T {5 uA to the NMOS cascode bias} -60 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 -140 0 0 {name=RPB1
w=0.5u
l=115u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 -170 0 0 {name=l23 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 -110 0 0 {name=l24 sig_type=std_logic lab=srcpb1}
T {60 kohm, 0.3 V} 360 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 -140 0 0 {name=MNCB
l=3u
w=60u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -170 0 1 {name=l25 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 820 -140 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 860 -110 0 1 {name=l27 sig_type=std_logic lab=ncasr}
C {lab_pin.sym} 860 -140 0 1 {name=l28 sig_type=std_logic lab=AVSS}
T {cascode replica at the core density} 780 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1260 -140 0 0 {name=RNC
w=0.5u
l=115.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1260 -170 0 0 {name=l29 sig_type=std_logic lab=ncasr}
C {lab_pin.sym} 1260 -110 0 0 {name=l30 sig_type=std_logic lab=AVSS}
T {60 kohm sets the fold nodes near 0.3 V, for gain at 0.6 V out at the fast corner} 1200 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 -140 0 0 {name=MNB2
l=4u
w=50u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -170 0 1 {name=l31 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1660 -140 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1700 -110 0 1 {name=l33 sig_type=std_logic lab=srcb2}
C {lab_pin.sym} 1700 -140 0 1 {name=l34 sig_type=std_logic lab=AVSS}
T {5 uA to the PMOS cascode bias} 1620 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 -140 0 0 {name=RNB2
w=0.5u
l=38.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -170 0 0 {name=l35 sig_type=std_logic lab=srcb2}
C {lab_pin.sym} 2100 -110 0 0 {name=l36 sig_type=std_logic lab=AVSS}
T {20 kohm, 0.1 V} 2040 -90 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MPCB
l=1u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l37 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -20 120 0 0 {name=l38 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 90 0 1 {name=l39 sig_type=std_logic lab=pcasr}
C {lab_pin.sym} 20 120 0 1 {name=l40 sig_type=std_logic lab=AVDD}
T {cascode replica at the core density} -60 170 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 120 0 0 {name=RPC
w=0.5u
l=173u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 90 0 0 {name=l41 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 150 0 0 {name=l42 sig_type=std_logic lab=pcasr}
T {90 kohm sets the top sources 0.45 V below AVDD} 360 170 0 0 0.25 0.25 {}
T {Folded-cascode OTA. Source resistors lower the noise current of the sinks, the tail and the mirror sources and raise their output resistance.} 0 490 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 580 0 0 {name=MP0
l=2u
w=120u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 580 0 0 {name=l44 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 550 0 1 {name=l45 sig_type=std_logic lab=srctail}
C {lab_pin.sym} 20 580 0 1 {name=l46 sig_type=std_logic lab=AVDD}
T {tail 120 uA} -60 630 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 580 0 0 {name=RP0
w=6u
l=57.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 550 0 0 {name=l47 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 610 0 0 {name=l48 sig_type=std_logic lab=srctail}
T {2.5 kohm, 0.3 V} 360 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 580 0 0 {name=MP1
l=1u
w=200u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 610 0 1 {name=l49 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 820 580 0 0 {name=l50 sig_type=std_logic lab=IN}
C {lab_pin.sym} 860 550 0 1 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 580 0 1 {name=l52 sig_type=std_logic lab=tail}
T {inverting input, weak inversion} 780 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 580 0 0 {name=MP2
l=1u
w=200u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 610 0 1 {name=l53 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 1240 580 0 0 {name=l54 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 1280 550 0 1 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 580 0 1 {name=l56 sig_type=std_logic lab=tail}
T {non-inverting input, matches MP1} 1200 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 580 0 0 {name=MN1
l=4u
w=800u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 550 0 1 {name=l57 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 1660 580 0 0 {name=l58 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1700 610 0 1 {name=l59 sig_type=std_logic lab=srcr}
C {lab_pin.sym} 1700 580 0 1 {name=l60 sig_type=std_logic lab=AVSS}
T {sink 80 uA, long for output resistance} 1620 630 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 580 0 0 {name=RN1
w=8u
l=38.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 550 0 0 {name=l61 sig_type=std_logic lab=srcr}
C {lab_pin.sym} 2100 610 0 0 {name=l62 sig_type=std_logic lab=AVSS}
T {1.25 kohm, 0.1 V} 2040 630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MN2
l=4u
w=800u
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l63 sig_type=std_logic lab=foldl}
C {lab_pin.sym} -20 840 0 0 {name=l64 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=srcl}
C {lab_pin.sym} 20 840 0 1 {name=l66 sig_type=std_logic lab=AVSS}
T {sink 80 uA, matches MN1} -60 890 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 840 0 0 {name=RN2
w=8u
l=38.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 810 0 0 {name=l67 sig_type=std_logic lab=srcl}
C {lab_pin.sym} 420 870 0 0 {name=l68 sig_type=std_logic lab=AVSS}
T {1.25 kohm, 0.1 V} 360 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 840 0 0 {name=MN3
l=3u
w=240u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 840 0 0 {name=l70 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 860 870 0 1 {name=l71 sig_type=std_logic lab=foldr}
C {lab_pin.sym} 860 840 0 1 {name=l72 sig_type=std_logic lab=AVSS}
T {NMOS cascode, 16 uA, weak inversion} 780 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 840 0 0 {name=MN4
l=3u
w=240u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=l73 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1240 840 0 0 {name=l74 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1280 870 0 1 {name=l75 sig_type=std_logic lab=foldl}
C {lab_pin.sym} 1280 840 0 1 {name=l76 sig_type=std_logic lab=AVSS}
T {NMOS cascode, matches MN3} 1200 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 840 0 0 {name=MP3
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 870 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 840 0 0 {name=l78 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1700 810 0 1 {name=l79 sig_type=std_logic lab=topr}
C {lab_pin.sym} 1700 840 0 1 {name=l80 sig_type=std_logic lab=AVDD}
T {PMOS cascode, 16 uA} 1620 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 840 0 0 {name=MP4
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l81 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2080 840 0 0 {name=l82 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 2120 810 0 1 {name=l83 sig_type=std_logic lab=topl}
C {lab_pin.sym} 2120 840 0 1 {name=l84 sig_type=std_logic lab=AVDD}
T {PMOS cascode, matches MP3} 2040 890 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1100 0 0 {name=MP5
l=2u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l85 sig_type=std_logic lab=topr}
C {lab_pin.sym} -20 1100 0 0 {name=l86 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 1070 0 1 {name=l87 sig_type=std_logic lab=srcmr}
C {lab_pin.sym} 20 1100 0 1 {name=l88 sig_type=std_logic lab=AVDD}
T {mirror source, 16 uA} -60 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 420 1100 0 0 {name=RP5
w=1u
l=36u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 420 1070 0 0 {name=l89 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 1130 0 0 {name=l90 sig_type=std_logic lab=srcmr}
T {9.4 kohm, 0.15 V} 360 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1100 0 0 {name=MP6
l=2u
w=60u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l91 sig_type=std_logic lab=topl}
C {lab_pin.sym} 820 1100 0 0 {name=l92 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 860 1070 0 1 {name=l93 sig_type=std_logic lab=srcml}
C {lab_pin.sym} 860 1100 0 1 {name=l94 sig_type=std_logic lab=AVDD}
T {mirror source, matches MP5} 780 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1260 1100 0 0 {name=RP6
w=1u
l=36u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1260 1070 0 0 {name=l95 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1260 1130 0 0 {name=l96 sig_type=std_logic lab=srcml}
T {9.4 kohm, 0.15 V} 1200 1150 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1100 0 0 {name=CC
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 1070 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1680 1130 0 0 {name=l98 sig_type=std_logic lab=AVSS}
T {1 pF: more narrows the noise band but slows settling after late light} 1620 1150 0 0 0.25 0.25 {}
T {V_CMI hold and reset} 0 1470 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=CH
model=cap_cmim
w=81.5u
l=81.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l99 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 0 1590 0 0 {name=l100 sig_type=std_logic lab=AVSS}
T {V_CMI hold, 10 pF: keeps the tail noise that MP2 couples onto the floating node small} -60 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=MNT
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l101 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 400 1560 0 0 {name=l102 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 440 1590 0 1 {name=l103 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 440 1560 0 1 {name=l104 sig_type=std_logic lab=AVSS}
T {track switch, small for leakage} 360 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=MPT
l=0.4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l105 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 820 1560 0 0 {name=l106 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 860 1530 0 1 {name=l107 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 860 1560 0 1 {name=l108 sig_type=std_logic lab=VCMI}
T {track switch, well on VCMI so that the hold node junction has no bias} 780 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=MNR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 1560 0 0 {name=l110 sig_type=std_logic lab=RST}
C {lab_pin.sym} 1280 1590 0 1 {name=l111 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1280 1560 0 1 {name=l112 sig_type=std_logic lab=AVSS}
T {reset switch, small for leakage} 1200 1610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=MPR
l=0.4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1590 0 1 {name=l113 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 1560 0 0 {name=l114 sig_type=std_logic lab=RST_B}
C {lab_pin.sym} 1700 1530 0 1 {name=l115 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1700 1560 0 1 {name=l116 sig_type=std_logic lab=OUT}
T {reset switch, well on OUT for low leakage onto IN} 1620 1610 0 0 0.25 0.25 {}
T {Feedback units} 0 1930 0 0 0.40 0.40 {}
C {sg13g2_pr/cap_cmim.sym} 0 2020 0 0 {name=CF0
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1990 0 0 {name=l117 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 2050 0 0 {name=l118 sig_type=std_logic lab=OUT}
T {unit 0, 1.5 pF, always in feedback} -60 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 2020 0 0 {name=CF1
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 1990 0 0 {name=l119 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 2050 0 0 {name=l120 sig_type=std_logic lab=plate1}
T {unit 1, 1.5 pF} 360 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 840 2020 0 0 {name=CF2
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 840 1990 0 0 {name=l121 sig_type=std_logic lab=IN}
C {lab_pin.sym} 840 2050 0 0 {name=l122 sig_type=std_logic lab=plate2}
T {unit 2, 1.5 pF} 780 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 2020 0 0 {name=CF3
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 1990 0 0 {name=l123 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1260 2050 0 0 {name=l124 sig_type=std_logic lab=plate3}
T {unit 3, 1.5 pF} 1200 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1680 2020 0 0 {name=CF4
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 1680 1990 0 0 {name=l125 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1680 2050 0 0 {name=l126 sig_type=std_logic lab=plate4}
T {unit 4, 1.5 pF} 1620 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2100 2020 0 0 {name=CF5
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 1990 0 0 {name=l127 sig_type=std_logic lab=IN}
C {lab_pin.sym} 2100 2050 0 0 {name=l128 sig_type=std_logic lab=plate5}
T {unit 5, 1.5 pF} 2040 2070 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=CF6
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l129 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 2310 0 0 {name=l130 sig_type=std_logic lab=plate6}
T {unit 6, 1.5 pF} -60 2330 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 420 2280 0 0 {name=CF7
model=cap_cmim
w=31.55u
l=31.55u
m=1
spiceprefix=X}
C {lab_pin.sym} 420 2250 0 0 {name=l131 sig_type=std_logic lab=IN}
C {lab_pin.sym} 420 2310 0 0 {name=l132 sig_type=std_logic lab=plate7}
T {unit 7, 1.5 pF} 360 2330 0 0 0.25 0.25 {}
T {Unit switches} 0 2650 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2740 0 0 {name=MNU1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 2710 0 1 {name=l133 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 2740 0 0 {name=l134 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 2770 0 1 {name=l135 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 20 2740 0 1 {name=l136 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} -60 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 2740 0 0 {name=MPU1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 2770 0 1 {name=l137 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 2740 0 0 {name=l138 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 440 2710 0 1 {name=l139 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 440 2740 0 1 {name=l140 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 360 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 2740 0 0 {name=MNU2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 2710 0 1 {name=l141 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 2740 0 0 {name=l142 sig_type=std_logic lab=close}
C {lab_pin.sym} 860 2770 0 1 {name=l143 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 860 2740 0 1 {name=l144 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} 780 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 2740 0 0 {name=MPU2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l145 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 2740 0 0 {name=l146 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1280 2710 0 1 {name=l147 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 1280 2740 0 1 {name=l148 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 1200 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2740 0 0 {name=MNU3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 2710 0 1 {name=l149 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 2740 0 0 {name=l150 sig_type=std_logic lab=close}
C {lab_pin.sym} 1700 2770 0 1 {name=l151 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1700 2740 0 1 {name=l152 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} 1620 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2740 0 0 {name=MPU3
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 1 {name=l153 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 2740 0 0 {name=l154 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 2120 2710 0 1 {name=l155 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 2120 2740 0 1 {name=l156 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 2040 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MNU4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l157 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 3000 0 0 {name=l158 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 3030 0 1 {name=l159 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 20 3000 0 1 {name=l160 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} -60 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3000 0 0 {name=MPU4
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 3030 0 1 {name=l161 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 3000 0 0 {name=l162 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 440 2970 0 1 {name=l163 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 440 3000 0 1 {name=l164 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 360 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3000 0 0 {name=MNU5
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 2970 0 1 {name=l165 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 820 3000 0 0 {name=l166 sig_type=std_logic lab=close}
C {lab_pin.sym} 860 3030 0 1 {name=l167 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 860 3000 0 1 {name=l168 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} 780 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 3000 0 0 {name=MPU5
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 3030 0 1 {name=l169 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1240 3000 0 0 {name=l170 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1280 2970 0 1 {name=l171 sig_type=std_logic lab=plate5}
C {lab_pin.sym} 1280 3000 0 1 {name=l172 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 1200 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 3000 0 0 {name=MNU6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 2970 0 1 {name=l173 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 3000 0 0 {name=l174 sig_type=std_logic lab=close}
C {lab_pin.sym} 1700 3030 0 1 {name=l175 sig_type=std_logic lab=plate6}
C {lab_pin.sym} 1700 3000 0 1 {name=l176 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} 1620 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3000 0 0 {name=MPU6
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 3030 0 1 {name=l177 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 3000 0 0 {name=l178 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 2120 2970 0 1 {name=l179 sig_type=std_logic lab=plate6}
C {lab_pin.sym} 2120 3000 0 1 {name=l180 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 2040 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3260 0 0 {name=MNU7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l181 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 3260 0 0 {name=l182 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 3290 0 1 {name=l183 sig_type=std_logic lab=plate7}
C {lab_pin.sym} 20 3260 0 1 {name=l184 sig_type=std_logic lab=AVSS}
T {unit switch, small for leakage} -60 3310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3260 0 0 {name=MPU7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 3290 0 1 {name=l185 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 400 3260 0 0 {name=l186 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 440 3230 0 1 {name=l187 sig_type=std_logic lab=plate7}
C {lab_pin.sym} 440 3260 0 1 {name=l188 sig_type=std_logic lab=OUT}
T {unit switch for the top of the swing, well on OUT for low leakage} 360 3310 0 0 0.25 0.25 {}
T {Float driver. The unit switches open about 5 ns after FLOAT rises and close at once when it falls.} 0 3630 0 0 0.40 0.40 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3720 0 0 {name=MPD1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 3750 0 1 {name=l189 sig_type=std_logic lab=float_b}
C {lab_pin.sym} -20 3720 0 0 {name=l190 sig_type=std_logic lab=FLOAT}
C {lab_pin.sym} 20 3690 0 1 {name=l191 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 3720 0 1 {name=l192 sig_type=std_logic lab=AVDD}
T {inverter} -60 3770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 3720 0 0 {name=MND1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 3690 0 1 {name=l193 sig_type=std_logic lab=float_b}
C {lab_pin.sym} 400 3720 0 0 {name=l194 sig_type=std_logic lab=FLOAT}
C {lab_pin.sym} 440 3750 0 1 {name=l195 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 440 3720 0 1 {name=l196 sig_type=std_logic lab=AVSS}
T {inverter} 360 3770 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 840 3720 0 0 {name=RD
w=0.5u
l=38.5u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 840 3690 0 0 {name=l197 sig_type=std_logic lab=float_b}
C {lab_pin.sym} 840 3750 0 0 {name=l198 sig_type=std_logic lab=float_rc}
T {20 kohm, with CD about 6 ns} 780 3770 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3720 0 0 {name=CD
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 3690 0 0 {name=l199 sig_type=std_logic lab=float_rc}
C {lab_pin.sym} 1260 3750 0 0 {name=l200 sig_type=std_logic lab=AVSS}
T {0.3 pF delay capacitor} 1200 3770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3720 0 0 {name=MPD2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 3750 0 1 {name=l201 sig_type=std_logic lab=float_late}
C {lab_pin.sym} 1660 3720 0 0 {name=l202 sig_type=std_logic lab=float_rc}
C {lab_pin.sym} 1700 3690 0 1 {name=l203 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1700 3720 0 1 {name=l204 sig_type=std_logic lab=AVDD}
T {inverter} 1620 3770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3720 0 0 {name=MND2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 3690 0 1 {name=l205 sig_type=std_logic lab=float_late}
C {lab_pin.sym} 2080 3720 0 0 {name=l206 sig_type=std_logic lab=float_rc}
C {lab_pin.sym} 2120 3750 0 1 {name=l207 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2120 3720 0 1 {name=l208 sig_type=std_logic lab=AVSS}
T {inverter} 2040 3770 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3980 0 0 {name=MPN1
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 4010 0 1 {name=l209 sig_type=std_logic lab=close}
C {lab_pin.sym} -20 3980 0 0 {name=l210 sig_type=std_logic lab=FLOAT}
C {lab_pin.sym} 20 3950 0 1 {name=l211 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 3980 0 1 {name=l212 sig_type=std_logic lab=AVDD}
T {NAND of FLOAT and its late copy} -60 4030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 3980 0 0 {name=MPN2
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 4010 0 1 {name=l213 sig_type=std_logic lab=close}
C {lab_pin.sym} 400 3980 0 0 {name=l214 sig_type=std_logic lab=float_late}
C {lab_pin.sym} 440 3950 0 1 {name=l215 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 440 3980 0 1 {name=l216 sig_type=std_logic lab=AVDD}
T {NAND} 360 4030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 3980 0 0 {name=MNN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 3950 0 1 {name=l217 sig_type=std_logic lab=close}
C {lab_pin.sym} 820 3980 0 0 {name=l218 sig_type=std_logic lab=FLOAT}
C {lab_pin.sym} 860 4010 0 1 {name=l219 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 860 3980 0 1 {name=l220 sig_type=std_logic lab=AVSS}
T {NAND} 780 4030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 3980 0 0 {name=MNN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 3950 0 1 {name=l221 sig_type=std_logic lab=nand_mid}
C {lab_pin.sym} 1240 3980 0 0 {name=l222 sig_type=std_logic lab=float_late}
C {lab_pin.sym} 1280 4010 0 1 {name=l223 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1280 3980 0 1 {name=l224 sig_type=std_logic lab=AVSS}
T {NAND} 1200 4030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 3980 0 0 {name=MPD3
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 4010 0 1 {name=l225 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1660 3980 0 0 {name=l226 sig_type=std_logic lab=close}
C {lab_pin.sym} 1700 3950 0 1 {name=l227 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1700 3980 0 1 {name=l228 sig_type=std_logic lab=AVDD}
T {drives seven PMOS gates} 1620 4030 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3980 0 0 {name=MND3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 3950 0 1 {name=l229 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 2080 3980 0 0 {name=l230 sig_type=std_logic lab=close}
C {lab_pin.sym} 2120 4010 0 1 {name=l231 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2120 3980 0 1 {name=l232 sig_type=std_logic lab=AVSS}
T {drives seven PMOS gates} 2040 4030 0 0 0.25 0.25 {}
T {Dummy switches. Each takes back the charge that its unit switch leaves on the floating plate when it opens, which would otherwise shift OUT at gain 8 by seven times that charge over one unit. At 0.3 um the float step is within 0.2 mV at every corner, against 7.6 mV without them.} 2540 2620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 2740 0 0 {name=MNDUMMY1
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2620 2710 0 1 {name=ld1a sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2580 2740 0 0 {name=ld1b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 2620 2770 0 1 {name=ld1c sig_type=std_logic lab=plate1}
C {lab_pin.sym} 2620 2740 0 1 {name=ld1d sig_type=std_logic lab=AVSS}
T {dummy for MNU1} 2540 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 2740 0 0 {name=MNDUMMY2
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3040 2710 0 1 {name=ld2a sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3000 2740 0 0 {name=ld2b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 3040 2770 0 1 {name=ld2c sig_type=std_logic lab=plate2}
C {lab_pin.sym} 3040 2740 0 1 {name=ld2d sig_type=std_logic lab=AVSS}
T {dummy for MNU2} 2960 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 2740 0 0 {name=MNDUMMY3
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3460 2710 0 1 {name=ld3a sig_type=std_logic lab=plate3}
C {lab_pin.sym} 3420 2740 0 0 {name=ld3b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 3460 2770 0 1 {name=ld3c sig_type=std_logic lab=plate3}
C {lab_pin.sym} 3460 2740 0 1 {name=ld3d sig_type=std_logic lab=AVSS}
T {dummy for MNU3} 3380 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3860 2740 0 0 {name=MNDUMMY4
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3880 2710 0 1 {name=ld4a sig_type=std_logic lab=plate4}
C {lab_pin.sym} 3840 2740 0 0 {name=ld4b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 3880 2770 0 1 {name=ld4c sig_type=std_logic lab=plate4}
C {lab_pin.sym} 3880 2740 0 1 {name=ld4d sig_type=std_logic lab=AVSS}
T {dummy for MNU4} 3800 2790 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 3000 0 0 {name=MNDUMMY5
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2620 2970 0 1 {name=ld5a sig_type=std_logic lab=plate5}
C {lab_pin.sym} 2580 3000 0 0 {name=ld5b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 2620 3030 0 1 {name=ld5c sig_type=std_logic lab=plate5}
C {lab_pin.sym} 2620 3000 0 1 {name=ld5d sig_type=std_logic lab=AVSS}
T {dummy for MNU5} 2540 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 3000 0 0 {name=MNDUMMY6
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3040 2970 0 1 {name=ld6a sig_type=std_logic lab=plate6}
C {lab_pin.sym} 3000 3000 0 0 {name=ld6b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 3040 3030 0 1 {name=ld6c sig_type=std_logic lab=plate6}
C {lab_pin.sym} 3040 3000 0 1 {name=ld6d sig_type=std_logic lab=AVSS}
T {dummy for MNU6} 2960 3050 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3440 3000 0 0 {name=MNDUMMY7
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3460 2970 0 1 {name=ld7a sig_type=std_logic lab=plate7}
C {lab_pin.sym} 3420 3000 0 0 {name=ld7b sig_type=std_logic lab=close_b}
C {lab_pin.sym} 3460 3030 0 1 {name=ld7c sig_type=std_logic lab=plate7}
C {lab_pin.sym} 3460 3000 0 1 {name=ld7d sig_type=std_logic lab=AVSS}
T {dummy for MNU7} 3380 3050 0 0 0.25 0.25 {}
