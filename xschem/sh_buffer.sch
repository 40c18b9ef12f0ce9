v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Flip-around sample and hold} 160 40 0 0 0.4 0.4 {}
C {iopin.sym} 60 120 0 0 {name=p0 lab=AVDD}
C {iopin.sym} 60 160 0 0 {name=p1 lab=AVSS}
C {ipin.sym} 60 200 0 0 {name=p2 lab=IBIAS}
C {ipin.sym} 60 240 0 0 {name=p3 lab=VCMS}
C {ipin.sym} 60 280 0 0 {name=p4 lab=IN}
C {opin.sym} 60 320 0 0 {name=p5 lab=OUT}
C {ipin.sym} 60 360 0 0 {name=p6 lab=TRACK}
C {ipin.sym} 60 400 0 0 {name=p7 lab=TRACK_B}
T {bias} 180 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 200 0 0 {name=MB0
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 170 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 230 0 0 {name=l3 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 600 200 0 0 {name=l4 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 640 200 0 0 {name=l5 sig_type=std_logic lab=AVSS}
T {input diode, 5 uA} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 200 0 0 {name=MB1
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 170 0 0 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1060 230 0 0 {name=l9 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 200 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1060 200 0 0 {name=l11 sig_type=std_logic lab=AVSS}
T {5 uA for VBP} 1080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 200 0 0 {name=MB2
l=2u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1480 170 0 0 {name=l14 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1480 230 0 0 {name=l15 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1440 200 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1480 200 0 0 {name=l17 sig_type=std_logic lab=AVSS}
T {5 uA for VCP} 1500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 200 0 0 {name=MPB1
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1900 230 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 170 0 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 200 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1900 200 0 0 {name=l23 sig_type=std_logic lab=AVDD}
T {1/10 of the tail} 1920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 200 0 0 {name=MPB2
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 230 0 0 {name=l26 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2320 170 0 0 {name=l27 sig_type=std_logic lab=RCP}
C {lab_pin.sym} 2280 200 0 0 {name=l28 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 2320 200 0 0 {name=l29 sig_type=std_logic lab=AVDD}
T {1/5 of the PMOS cascode, same density} 2340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 200 0 0 {name=RCP
w=1u
l=269u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"
}
C {lab_pin.sym} 2720 170 0 0 {name=l32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2720 230 0 0 {name=l33 sig_type=std_logic lab=RCP}
T {70 kohm, 0.35 V across the mirror} 2750 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 200 0 0 {name=MPB3
l=2u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3160 230 0 0 {name=l36 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 3160 170 0 0 {name=l37 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3120 200 0 0 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3160 200 0 0 {name=l39 sig_type=std_logic lab=AVDD}
T {5 uA for VCN} 3180 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 460 0 0 {name=MNB3
l=2u
w=6.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 430 0 0 {name=l42 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 490 0 0 {name=l43 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 180 460 0 0 {name=l44 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 460 0 0 {name=l45 sig_type=std_logic lab=AVSS}
T {1/5 of the NMOS cascode, same density} 240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 460 0 0 {name=RCN
w=1u
l=269u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"
}
C {lab_pin.sym} 620 430 0 0 {name=l48 sig_type=std_logic lab=RCN}
C {lab_pin.sym} 620 490 0 0 {name=l49 sig_type=std_logic lab=AVSS}
T {70 kohm, 0.35 V across the folding sinks} 650 500 0 0 0.2 0.2 {}
T {OTA} 1020 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 460 0 0 {name=MT
l=2u
w=100u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 0 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1480 430 0 0 {name=l54 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1440 460 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1480 460 0 0 {name=l56 sig_type=std_logic lab=AVDD}
T {tail 50 uA sets the slew into the SAR} 1500 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 460 0 0 {name=M1
l=1u
w=60u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1900 490 0 0 {name=l59 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1900 430 0 0 {name=l60 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1860 460 0 0 {name=l61 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 1900 460 0 0 {name=l62 sig_type=std_logic lab=TAIL}
T {input, own well, 25 uA} 1920 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 460 0 0 {name=M2
l=1u
w=60u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 490 0 0 {name=l65 sig_type=std_logic lab=F2}
C {lab_pin.sym} 2320 430 0 0 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2280 460 0 0 {name=l67 sig_type=std_logic lab=S}
C {lab_pin.sym} 2320 460 0 0 {name=l68 sig_type=std_logic lab=TAIL}
T {input, own well, 25 uA} 2340 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 460 0 0 {name=MN1
l=2u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2740 430 0 0 {name=l71 sig_type=std_logic lab=F1}
C {lab_pin.sym} 2740 490 0 0 {name=l72 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 2700 460 0 0 {name=l73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2740 460 0 0 {name=l74 sig_type=std_logic lab=AVSS}
T {folding sink 50 uA, 10 x MB0} 2760 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 460 0 0 {name=MN2
l=2u
w=40u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3160 430 0 0 {name=l77 sig_type=std_logic lab=F2}
C {lab_pin.sym} 3160 490 0 0 {name=l78 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 3120 460 0 0 {name=l79 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 3160 460 0 0 {name=l80 sig_type=std_logic lab=AVSS}
T {folding sink 50 uA, 10 x MB0} 3180 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 720 0 0 {name=MN3
l=2u
w=32u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 690 0 0 {name=l83 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 750 0 0 {name=l84 sig_type=std_logic lab=F1}
C {lab_pin.sym} 180 720 0 0 {name=l85 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 220 720 0 0 {name=l86 sig_type=std_logic lab=AVSS}
T {cascode 25 uA, long L for gain} 240 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 720 0 0 {name=MN4
l=2u
w=32u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 640 690 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 640 750 0 0 {name=l90 sig_type=std_logic lab=F2}
C {lab_pin.sym} 600 720 0 0 {name=l91 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 640 720 0 0 {name=l92 sig_type=std_logic lab=AVSS}
T {cascode 25 uA, long L for gain} 660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=MP3
l=1u
w=30u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 0 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} 1060 690 0 0 {name=l96 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1020 720 0 0 {name=l97 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1060 720 0 0 {name=l98 sig_type=std_logic lab=AVDD}
T {mirror cascode} 1080 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 720 0 0 {name=MP4
l=1u
w=30u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 750 0 0 {name=l101 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 690 0 0 {name=l102 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1440 720 0 0 {name=l103 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1480 720 0 0 {name=l104 sig_type=std_logic lab=AVDD}
T {mirror cascode} 1500 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1880 720 0 0 {name=MP1
l=2u
w=60u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1900 750 0 0 {name=l107 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1900 690 0 0 {name=l108 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1860 720 0 0 {name=l109 sig_type=std_logic lab=X}
C {lab_pin.sym} 1900 720 0 0 {name=l110 sig_type=std_logic lab=AVDD}
T {wide-swing mirror, long L for gain} 1920 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 720 0 0 {name=MP2
l=2u
w=60u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 750 0 0 {name=l113 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2320 690 0 0 {name=l114 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 2280 720 0 0 {name=l115 sig_type=std_logic lab=X}
C {lab_pin.sym} 2320 720 0 0 {name=l116 sig_type=std_logic lab=AVDD}
T {wide-swing mirror, long L for gain} 2340 760 0 0 0.2 0.2 {}
T {sampling network} 2700 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3140 720 0 0 {name=CS
model=cap_cmim
w=36.46u
l=36.46u
m=1
spiceprefix=X}
C {lab_pin.sym} 3140 690 0 0 {name=l120 sig_type=std_logic lab=S}
C {lab_pin.sym} 3140 750 0 0 {name=l121 sig_type=std_logic lab=P}
T {2 pF, summing node on the top plate} 3170 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 980 0 0 {name=MSIN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 950 0 0 {name=l124 sig_type=std_logic lab=INR}
C {lab_pin.sym} 220 1010 0 0 {name=l125 sig_type=std_logic lab=P}
C {lab_pin.sym} 180 980 0 0 {name=l126 sig_type=std_logic lab=TD}
C {lab_pin.sym} 220 980 0 0 {name=l127 sig_type=std_logic lab=AVSS}
T {track input switch} 240 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 980 0 0 {name=MSIP
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1010 0 0 {name=l130 sig_type=std_logic lab=INR}
C {lab_pin.sym} 640 950 0 0 {name=l131 sig_type=std_logic lab=P}
C {lab_pin.sym} 600 980 0 0 {name=l132 sig_type=std_logic lab=TD_B}
C {lab_pin.sym} 640 980 0 0 {name=l133 sig_type=std_logic lab=AVDD}
T {PMOS carries the top of the range} 660 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 980 0 0 {name=MSFN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 950 0 0 {name=l136 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1060 1010 0 0 {name=l137 sig_type=std_logic lab=P}
C {lab_pin.sym} 1020 980 0 0 {name=l138 sig_type=std_logic lab=TD_B}
C {lab_pin.sym} 1060 980 0 0 {name=l139 sig_type=std_logic lab=AVSS}
T {flip switch} 1080 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 980 0 0 {name=MSFP
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1480 1010 0 0 {name=l142 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1480 950 0 0 {name=l143 sig_type=std_logic lab=P}
C {lab_pin.sym} 1440 980 0 0 {name=l144 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1480 980 0 0 {name=l145 sig_type=std_logic lab=AVDD}
T {flip switch} 1500 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 980 0 0 {name=MSRN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 950 0 0 {name=l148 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1900 1010 0 0 {name=l149 sig_type=std_logic lab=S}
C {lab_pin.sym} 1860 980 0 0 {name=l150 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 1900 980 0 0 {name=l151 sig_type=std_logic lab=AVSS}
T {NMOS only, S sits at VCMS, opens first} 1920 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 980 0 0 {name=MSRD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 950 0 0 {name=l154 sig_type=std_logic lab=S}
C {lab_pin.sym} 2320 1010 0 0 {name=l155 sig_type=std_logic lab=S}
C {lab_pin.sym} 2280 980 0 0 {name=l156 sig_type=std_logic lab=TRACK_B}
C {lab_pin.sym} 2320 980 0 0 {name=l157 sig_type=std_logic lab=AVSS}
T {half-size dummy takes the channel charge} 2340 1020 0 0 0.2 0.2 {}
T {switch delay} 2700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 980 0 0 {name=MDP1
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3160 1010 0 0 {name=l161 sig_type=std_logic lab=TD_B}
C {lab_pin.sym} 3160 950 0 0 {name=l162 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 3120 980 0 0 {name=l163 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 3160 980 0 0 {name=l164 sig_type=std_logic lab=AVDD}
T {long L delays the input and flip switches past the reset switch} 3180 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1240 0 0 {name=MDN1
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 1210 0 0 {name=l167 sig_type=std_logic lab=TD_B}
C {lab_pin.sym} 220 1270 0 0 {name=l168 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 180 1240 0 0 {name=l169 sig_type=std_logic lab=TRACK}
C {lab_pin.sym} 220 1240 0 0 {name=l170 sig_type=std_logic lab=AVSS}
T {long L delays the input and flip switches past the reset switch} 240 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 1240 0 0 {name=MDP2
l=3u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 640 1270 0 0 {name=l173 sig_type=std_logic lab=TD}
C {lab_pin.sym} 640 1210 0 0 {name=l174 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 600 1240 0 0 {name=l175 sig_type=std_logic lab=TD_B}
C {lab_pin.sym} 640 1240 0 0 {name=l176 sig_type=std_logic lab=AVDD}
T {long L delays the input and flip switches past the reset switch} 660 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1240 0 0 {name=MDN2
l=3u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1060 1210 0 0 {name=l179 sig_type=std_logic lab=TD}
C {lab_pin.sym} 1060 1270 0 0 {name=l180 sig_type=std_logic lab=AVSS}
C {lab_pin.sym} 1020 1240 0 0 {name=l181 sig_type=std_logic lab=TD_B}
C {lab_pin.sym} 1060 1240 0 0 {name=l182 sig_type=std_logic lab=AVSS}
T {long L delays the input and flip switches past the reset switch} 1080 1280 0 0 0.2 0.2 {}
T {decoupling} 1440 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1880 1240 0 0 {name=COUT
model=cap_cmim
w=73u
l=73u
m=1
spiceprefix=X}
C {lab_pin.sym} 1880 1210 0 0 {name=l186 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1880 1270 0 0 {name=l187 sig_type=std_logic lab=AVSS}
T {8 pF holds the summing node above AVSS when the SAR connects} 1910 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 1240 0 0 {name=CCM
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 1210 0 0 {name=l190 sig_type=std_logic lab=VCMS}
C {lab_pin.sym} 2300 1270 0 0 {name=l191 sig_type=std_logic lab=AVSS}
T {1 pF against the 25 kohm tap} 2330 1280 0 0 0.2 0.2 {}
C {capa.sym} 2720 1240 0 0 {name=Cw1
m=1
value=10f}
C {lab_pin.sym} 2720 1210 0 0 {name=l194 sig_type=std_logic lab=S}
C {lab_pin.sym} 2720 1270 0 0 {name=l195 sig_type=std_logic lab=AVSS}
T {wire load estimate} 2750 1280 0 0 0.2 0.2 {}
C {capa.sym} 3140 1240 0 0 {name=Cw2
m=1
value=30f}
C {lab_pin.sym} 3140 1210 0 0 {name=l198 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3140 1270 0 0 {name=l199 sig_type=std_logic lab=AVSS}
T {wire load estimate} 3170 1280 0 0 0.2 0.2 {}
C {capa.sym} 200 1500 0 0 {name=Cw3
m=1
value=10f}
C {lab_pin.sym} 200 1470 0 0 {name=l202 sig_type=std_logic lab=P}
C {lab_pin.sym} 200 1530 0 0 {name=l203 sig_type=std_logic lab=AVSS}
T {wire load estimate} 230 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 1500 0 0 {name=RIN
w=1u
l=192u
model=rppd
body=AVSS
spiceprefix=X
b=0
m=1
value=\"expr_eng(  ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m  )\"
}
C {lab_pin.sym} 620 1470 0 0 {name=l204 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 1530 0 0 {name=l205 sig_type=std_logic lab=INR}
T {50 kohm, so the 2 pF charges from the PGA over 100 ns and its old level cannot lift the PGA summing node} 650 1540 0 0 0.2 0.2 {}
