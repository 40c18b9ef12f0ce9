v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with start-up} 60 -1640 0 0 0.6 0.6 {}
C {iopin.sym} -200 -1560 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -200 -1530 0 0 {name=p2 lab=AVSS}
C {opin.sym} -100 -1500 0 0 {name=p3 lab=IB_INT}
C {opin.sym} -100 -1470 0 0 {name=p4 lab=IB_PGA}
C {opin.sym} -100 -1440 0 0 {name=p5 lab=IB_SH}
C {opin.sym} -100 -1410 0 0 {name=p6 lab=IB_CMP0}
C {opin.sym} -100 -1380 0 0 {name=p7 lab=IB_CMP1}
C {opin.sym} -100 -1350 0 0 {name=p8 lab=IB_CMP2}
C {opin.sym} -100 -1320 0 0 {name=p9 lab=IB_CMP3}
T {constant-gm core} 60 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1400 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1430 0 1 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -1370 0 1 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 80 -1400 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -1400 0 1 {name=l5 sig_type=std_logic lab=AVSS}
T {unit; 0.25 V overdrive at 5 uA} 250 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1230 0 0 {name=MN2a
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1260 0 1 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -1200 0 1 {name=l8 sig_type=std_logic lab=RS}
C {lab_pin.sym} 80 -1230 0 0 {name=l9 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -1230 0 1 {name=l10 sig_type=std_logic lab=AVSS}
T {four units, K = 4} 250 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -1060 0 0 {name=MN2b
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -1090 0 1 {name=l12 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -1030 0 1 {name=l13 sig_type=std_logic lab=RS}
C {lab_pin.sym} 80 -1060 0 0 {name=l14 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -1060 0 1 {name=l15 sig_type=std_logic lab=AVSS}
T {as MN2a} 250 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -890 0 0 {name=MN2c
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -920 0 1 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -860 0 1 {name=l18 sig_type=std_logic lab=RS}
C {lab_pin.sym} 80 -890 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -890 0 1 {name=l20 sig_type=std_logic lab=AVSS}
T {as MN2a} 250 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -720 0 0 {name=MN2d
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -750 0 1 {name=l22 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -690 0 1 {name=l23 sig_type=std_logic lab=RS}
C {lab_pin.sym} 80 -720 0 0 {name=l24 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -720 0 1 {name=l25 sig_type=std_logic lab=AVSS}
T {as MN2a} 250 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 -550 0 0 {name=R1
w=1u
l=110u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -580 0 1 {name=l27 sig_type=std_logic lab=RS}
C {lab_pin.sym} 100 -520 0 1 {name=l28 sig_type=std_logic lab=AVSS}
T {sets gm = 1/R of MN1 for K = 4} 250 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -380 0 0 {name=MP1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -350 0 1 {name=l30 sig_type=std_logic lab=PC1}
C {lab_pin.sym} 120 -410 0 1 {name=l31 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 -380 0 0 {name=l32 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -380 0 1 {name=l33 sig_type=std_logic lab=AVDD}
T {mirror unit, 0.25 V overdrive} 250 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -210 0 0 {name=MP1C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -180 0 1 {name=l35 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 -240 0 1 {name=l36 sig_type=std_logic lab=PC1}
C {lab_pin.sym} 80 -210 0 0 {name=l37 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 120 -210 0 1 {name=l38 sig_type=std_logic lab=AVDD}
T {cascode} 250 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -40 0 0 {name=MP2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -10 0 1 {name=l40 sig_type=std_logic lab=PC2}
C {lab_pin.sym} 120 -70 0 1 {name=l41 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 80 -40 0 0 {name=l42 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 -40 0 1 {name=l43 sig_type=std_logic lab=AVDD}
T {as MP1} 250 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 130 0 0 {name=MP2C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 160 0 1 {name=l45 sig_type=std_logic lab=PB}
C {lab_pin.sym} 120 100 0 1 {name=l46 sig_type=std_logic lab=PC2}
C {lab_pin.sym} 80 130 0 0 {name=l47 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 120 130 0 1 {name=l48 sig_type=std_logic lab=AVDD}
T {PB taken below the cascode, wide-swing} 250 70 0 0 0.25 0.25 {}
T {cascode bias} 1100 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -1400 0 0 {name=MP3
l=1.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1370 0 1 {name=l50 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1160 -1430 0 1 {name=l51 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1120 -1400 0 0 {name=l52 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1160 -1400 0 1 {name=l53 sig_type=std_logic lab=AVDD}
T {W/L one sixth of the mirror: leaves 0.35 V across it} 1290 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -1230 0 0 {name=MN3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1160 -1260 0 1 {name=l55 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 1160 -1200 0 1 {name=l56 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1120 -1230 0 0 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1160 -1230 0 1 {name=l58 sig_type=std_logic lab=AVSS}
T {5 uA like MN1} 1290 -1290 0 0 0.25 0.25 {}
T {start-up} 1620 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -1400 0 0 {name=MS1
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -1370 0 1 {name=l60 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1680 -1430 0 1 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1640 -1400 0 0 {name=l62 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1680 -1400 0 1 {name=l63 sig_type=std_logic lab=AVDD}
T {weak pull-up, under 3 uA at 3.6 V} 1810 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 -1230 0 0 {name=MS2
l=10u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -1200 0 1 {name=l65 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1680 -1260 0 1 {name=l66 sig_type=std_logic lab=SP1}
C {lab_pin.sym} 1640 -1230 0 0 {name=l67 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1680 -1230 0 1 {name=l68 sig_type=std_logic lab=AVDD}
T {in series with MS1} 1810 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -1060 0 0 {name=MS3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -1090 0 1 {name=l70 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1680 -1030 0 1 {name=l71 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1640 -1060 0 0 {name=l72 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1680 -1060 0 1 {name=l73 sig_type=std_logic lab=AVSS}
T {pulls SU low once the core runs} 1810 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -890 0 0 {name=MS4
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 -920 0 1 {name=l75 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1680 -860 0 1 {name=l76 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1640 -890 0 0 {name=l77 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1680 -890 0 1 {name=l78 sig_type=std_logic lab=AVSS}
T {injects current while NB is low} 1810 -950 0 0 0.25 0.25 {}
T {outputs, 5 uA each} 2140 -1490 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -1400 0 0 {name=MO1
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -1370 0 1 {name=l80 sig_type=std_logic lab=PO1}
C {lab_pin.sym} 2200 -1430 0 1 {name=l81 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -1400 0 0 {name=l82 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2200 -1400 0 1 {name=l83 sig_type=std_logic lab=AVDD}
T {mirror unit} 2330 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -1230 0 0 {name=MO1C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -1200 0 1 {name=l85 sig_type=std_logic lab=IB_INT}
C {lab_pin.sym} 2200 -1260 0 1 {name=l86 sig_type=std_logic lab=PO1}
C {lab_pin.sym} 2160 -1230 0 0 {name=l87 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2200 -1230 0 1 {name=l88 sig_type=std_logic lab=AVDD}
T {cascode, 1.3 V headroom at 2.7 V} 2330 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -1060 0 0 {name=MO2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -1030 0 1 {name=l90 sig_type=std_logic lab=PO2}
C {lab_pin.sym} 2200 -1090 0 1 {name=l91 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -1060 0 0 {name=l92 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2200 -1060 0 1 {name=l93 sig_type=std_logic lab=AVDD}
T {as MO1} 2330 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -890 0 0 {name=MO2C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -860 0 1 {name=l95 sig_type=std_logic lab=IB_PGA}
C {lab_pin.sym} 2200 -920 0 1 {name=l96 sig_type=std_logic lab=PO2}
C {lab_pin.sym} 2160 -890 0 0 {name=l97 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2200 -890 0 1 {name=l98 sig_type=std_logic lab=AVDD}
T {as MO1C} 2330 -950 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -720 0 0 {name=MO3
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -690 0 1 {name=l100 sig_type=std_logic lab=PO3}
C {lab_pin.sym} 2200 -750 0 1 {name=l101 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -720 0 0 {name=l102 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2200 -720 0 1 {name=l103 sig_type=std_logic lab=AVDD}
T {as MO1} 2330 -780 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -550 0 0 {name=MO3C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -520 0 1 {name=l105 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 2200 -580 0 1 {name=l106 sig_type=std_logic lab=PO3}
C {lab_pin.sym} 2160 -550 0 0 {name=l107 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2200 -550 0 1 {name=l108 sig_type=std_logic lab=AVDD}
T {as MO1C} 2330 -610 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -380 0 0 {name=MO4
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -350 0 1 {name=l110 sig_type=std_logic lab=PO4}
C {lab_pin.sym} 2200 -410 0 1 {name=l111 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -380 0 0 {name=l112 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2200 -380 0 1 {name=l113 sig_type=std_logic lab=AVDD}
T {as MO1} 2330 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -210 0 0 {name=MO4C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -180 0 1 {name=l115 sig_type=std_logic lab=IB_CMP0}
C {lab_pin.sym} 2200 -240 0 1 {name=l116 sig_type=std_logic lab=PO4}
C {lab_pin.sym} 2160 -210 0 0 {name=l117 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2200 -210 0 1 {name=l118 sig_type=std_logic lab=AVDD}
T {as MO1C} 2330 -270 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 -40 0 0 {name=MO5
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 -10 0 1 {name=l120 sig_type=std_logic lab=PO5}
C {lab_pin.sym} 2200 -70 0 1 {name=l121 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2160 -40 0 0 {name=l122 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2200 -40 0 1 {name=l123 sig_type=std_logic lab=AVDD}
T {as MO1} 2330 -100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 130 0 0 {name=MO5C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2200 160 0 1 {name=l125 sig_type=std_logic lab=IB_CMP1}
C {lab_pin.sym} 2200 100 0 1 {name=l126 sig_type=std_logic lab=PO5}
C {lab_pin.sym} 2160 130 0 0 {name=l127 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2200 130 0 1 {name=l128 sig_type=std_logic lab=AVDD}
T {as MO1C} 2330 70 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1400 0 0 {name=MO6
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1370 0 1 {name=l130 sig_type=std_logic lab=PO6}
C {lab_pin.sym} 2720 -1430 0 1 {name=l131 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2680 -1400 0 0 {name=l132 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2720 -1400 0 1 {name=l133 sig_type=std_logic lab=AVDD}
T {as MO1} 2850 -1460 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1230 0 0 {name=MO6C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1200 0 1 {name=l135 sig_type=std_logic lab=IB_CMP2}
C {lab_pin.sym} 2720 -1260 0 1 {name=l136 sig_type=std_logic lab=PO6}
C {lab_pin.sym} 2680 -1230 0 0 {name=l137 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2720 -1230 0 1 {name=l138 sig_type=std_logic lab=AVDD}
T {as MO1C} 2850 -1290 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -1060 0 0 {name=MO7
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -1030 0 1 {name=l140 sig_type=std_logic lab=PO7}
C {lab_pin.sym} 2720 -1090 0 1 {name=l141 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2680 -1060 0 0 {name=l142 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2720 -1060 0 1 {name=l143 sig_type=std_logic lab=AVDD}
T {as MO1} 2850 -1120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -890 0 0 {name=MO7C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -860 0 1 {name=l145 sig_type=std_logic lab=IB_CMP3}
C {lab_pin.sym} 2720 -920 0 1 {name=l146 sig_type=std_logic lab=PO7}
C {lab_pin.sym} 2680 -890 0 0 {name=l147 sig_type=std_logic lab=PCAS}
C {lab_pin.sym} 2720 -890 0 1 {name=l148 sig_type=std_logic lab=AVDD}
T {as MO1C} 2850 -950 0 0 0.25 0.25 {}
