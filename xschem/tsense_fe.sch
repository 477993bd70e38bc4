v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -820 0 0 {name=p3 lab=ipt}
C {opin.sym} -400 -780 0 0 {name=p4 lab=ict}
C {opin.sym} -400 -740 0 0 {name=p5 lab=icmp1}
C {opin.sym} -400 -700 0 0 {name=p6 lab=icmp2}
T {PTAT pair} -400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -500 0 0 {name=MP1
l=40u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -470 0 1 {name=l1 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 -500 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -530 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 -500 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {pair mirror, 160 um2 so that its V_T mismatch stays a small share, long for 1/(gm ro) below 0.1%} -230 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MP2
l=40u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -470 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 -500 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 420 -530 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 -500 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {matches MP1, weak inversion so V_SG + V_BE fits 1.35 V} 470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -280 -330 0 1 {name=l9 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 -300 0 0 {name=l10 sig_type=std_logic lab=base1}
C {lab_pin.sym} -280 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {four separate units, each with its own area draw} -230 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -180 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -280 -210 0 1 {name=l13 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 -180 0 0 {name=l14 sig_type=std_logic lab=base1}
C {lab_pin.sym} -280 -150 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -180 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {unit of Q1} -230 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -60 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -280 -90 0 1 {name=l17 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 -60 0 0 {name=l18 sig_type=std_logic lab=base1}
C {lab_pin.sym} -280 -30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -60 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit of Q1} -230 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 60 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -280 30 0 1 {name=l21 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 60 0 0 {name=l22 sig_type=std_logic lab=base1}
C {lab_pin.sym} -280 90 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 60 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit of Q1} -230 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -700 -230 0 0 {name=RB
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -700 -260 0 1 {name=l25 sig_type=std_logic lab=base}
C {lab_pin.sym} -700 -200 0 1 {name=l26 sig_type=std_logic lab=base1}
T {equal to R_PT, cancels the base current of Q2 in R_PT} -660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q2_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -330 0 1 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 -300 0 0 {name=l28 sig_type=std_logic lab=base}
C {lab_pin.sym} 420 -270 0 1 {name=l29 sig_type=std_logic lab=emit}
C {lab_pin.sym} 420 -300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {32 separate units, 8:1 against Q1} 470 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -300 0 0 {name=Q2_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -330 0 1 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 -300 0 0 {name=l32 sig_type=std_logic lab=base}
C {lab_pin.sym} 720 -270 0 1 {name=l33 sig_type=std_logic lab=emit}
C {lab_pin.sym} 720 -300 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -300 0 0 {name=Q2_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -330 0 1 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 -300 0 0 {name=l36 sig_type=std_logic lab=base}
C {lab_pin.sym} 1020 -270 0 1 {name=l37 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1020 -300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=Q2_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -330 0 1 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 -300 0 0 {name=l40 sig_type=std_logic lab=base}
C {lab_pin.sym} 1320 -270 0 1 {name=l41 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1320 -300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 -300 0 0 {name=Q2_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -330 0 1 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 -300 0 0 {name=l44 sig_type=std_logic lab=base}
C {lab_pin.sym} 1620 -270 0 1 {name=l45 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1620 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 -300 0 0 {name=Q2_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1920 -330 0 1 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1880 -300 0 0 {name=l48 sig_type=std_logic lab=base}
C {lab_pin.sym} 1920 -270 0 1 {name=l49 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1920 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 -300 0 0 {name=Q2_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 -330 0 1 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 -300 0 0 {name=l52 sig_type=std_logic lab=base}
C {lab_pin.sym} 2220 -270 0 1 {name=l53 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2220 -300 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -300 0 0 {name=Q2_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -330 0 1 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2480 -300 0 0 {name=l56 sig_type=std_logic lab=base}
C {lab_pin.sym} 2520 -270 0 1 {name=l57 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2520 -300 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -180 0 0 {name=Q2_9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -210 0 1 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 -180 0 0 {name=l60 sig_type=std_logic lab=base}
C {lab_pin.sym} 420 -150 0 1 {name=l61 sig_type=std_logic lab=emit}
C {lab_pin.sym} 420 -180 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -180 0 0 {name=Q2_10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -210 0 1 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 -180 0 0 {name=l64 sig_type=std_logic lab=base}
C {lab_pin.sym} 720 -150 0 1 {name=l65 sig_type=std_logic lab=emit}
C {lab_pin.sym} 720 -180 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -180 0 0 {name=Q2_11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -210 0 1 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 -180 0 0 {name=l68 sig_type=std_logic lab=base}
C {lab_pin.sym} 1020 -150 0 1 {name=l69 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1020 -180 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 -180 0 0 {name=Q2_12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -210 0 1 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 -180 0 0 {name=l72 sig_type=std_logic lab=base}
C {lab_pin.sym} 1320 -150 0 1 {name=l73 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1320 -180 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 -180 0 0 {name=Q2_13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -210 0 1 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 -180 0 0 {name=l76 sig_type=std_logic lab=base}
C {lab_pin.sym} 1620 -150 0 1 {name=l77 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1620 -180 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 -180 0 0 {name=Q2_14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1920 -210 0 1 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1880 -180 0 0 {name=l80 sig_type=std_logic lab=base}
C {lab_pin.sym} 1920 -150 0 1 {name=l81 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1920 -180 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 -180 0 0 {name=Q2_15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 -210 0 1 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 -180 0 0 {name=l84 sig_type=std_logic lab=base}
C {lab_pin.sym} 2220 -150 0 1 {name=l85 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2220 -180 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -180 0 0 {name=Q2_16
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -210 0 1 {name=l87 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2480 -180 0 0 {name=l88 sig_type=std_logic lab=base}
C {lab_pin.sym} 2520 -150 0 1 {name=l89 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2520 -180 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -60 0 0 {name=Q2_17
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 -90 0 1 {name=l91 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 -60 0 0 {name=l92 sig_type=std_logic lab=base}
C {lab_pin.sym} 420 -30 0 1 {name=l93 sig_type=std_logic lab=emit}
C {lab_pin.sym} 420 -60 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -60 0 0 {name=Q2_18
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -90 0 1 {name=l95 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 -60 0 0 {name=l96 sig_type=std_logic lab=base}
C {lab_pin.sym} 720 -30 0 1 {name=l97 sig_type=std_logic lab=emit}
C {lab_pin.sym} 720 -60 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 -60 0 0 {name=Q2_19
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -90 0 1 {name=l99 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 -60 0 0 {name=l100 sig_type=std_logic lab=base}
C {lab_pin.sym} 1020 -30 0 1 {name=l101 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1020 -60 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 -60 0 0 {name=Q2_20
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -90 0 1 {name=l103 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 -60 0 0 {name=l104 sig_type=std_logic lab=base}
C {lab_pin.sym} 1320 -30 0 1 {name=l105 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1320 -60 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 -60 0 0 {name=Q2_21
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 -90 0 1 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 -60 0 0 {name=l108 sig_type=std_logic lab=base}
C {lab_pin.sym} 1620 -30 0 1 {name=l109 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1620 -60 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 -60 0 0 {name=Q2_22
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1920 -90 0 1 {name=l111 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1880 -60 0 0 {name=l112 sig_type=std_logic lab=base}
C {lab_pin.sym} 1920 -30 0 1 {name=l113 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1920 -60 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 -60 0 0 {name=Q2_23
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 -90 0 1 {name=l115 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 -60 0 0 {name=l116 sig_type=std_logic lab=base}
C {lab_pin.sym} 2220 -30 0 1 {name=l117 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2220 -60 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -60 0 0 {name=Q2_24
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -90 0 1 {name=l119 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2480 -60 0 0 {name=l120 sig_type=std_logic lab=base}
C {lab_pin.sym} 2520 -30 0 1 {name=l121 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2520 -60 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=Q2_25
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 30 0 1 {name=l123 sig_type=std_logic lab=pg}
C {lab_pin.sym} 380 60 0 0 {name=l124 sig_type=std_logic lab=base}
C {lab_pin.sym} 420 90 0 1 {name=l125 sig_type=std_logic lab=emit}
C {lab_pin.sym} 420 60 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 60 0 0 {name=Q2_26
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 30 0 1 {name=l127 sig_type=std_logic lab=pg}
C {lab_pin.sym} 680 60 0 0 {name=l128 sig_type=std_logic lab=base}
C {lab_pin.sym} 720 90 0 1 {name=l129 sig_type=std_logic lab=emit}
C {lab_pin.sym} 720 60 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 60 0 0 {name=Q2_27
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 30 0 1 {name=l131 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 60 0 0 {name=l132 sig_type=std_logic lab=base}
C {lab_pin.sym} 1020 90 0 1 {name=l133 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1020 60 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 60 0 0 {name=Q2_28
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 30 0 1 {name=l135 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1280 60 0 0 {name=l136 sig_type=std_logic lab=base}
C {lab_pin.sym} 1320 90 0 1 {name=l137 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1320 60 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 60 0 0 {name=Q2_29
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1620 30 0 1 {name=l139 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 60 0 0 {name=l140 sig_type=std_logic lab=base}
C {lab_pin.sym} 1620 90 0 1 {name=l141 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1620 60 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1900 60 0 0 {name=Q2_30
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1920 30 0 1 {name=l143 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1880 60 0 0 {name=l144 sig_type=std_logic lab=base}
C {lab_pin.sym} 1920 90 0 1 {name=l145 sig_type=std_logic lab=emit}
C {lab_pin.sym} 1920 60 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2200 60 0 0 {name=Q2_31
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2220 30 0 1 {name=l147 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2180 60 0 0 {name=l148 sig_type=std_logic lab=base}
C {lab_pin.sym} 2220 90 0 1 {name=l149 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2220 60 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 60 0 0 {name=Q2_32
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 30 0 1 {name=l151 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2480 60 0 0 {name=l152 sig_type=std_logic lab=base}
C {lab_pin.sym} 2520 90 0 1 {name=l153 sig_type=std_logic lab=emit}
C {lab_pin.sym} 2520 60 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 400 260 0 0 {name=RPT
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 230 0 1 {name=l155 sig_type=std_logic lab=emit}
C {lab_pin.sym} 400 290 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {1.05 MOhm: I_pt = ln(8) kT/q / R_PT, about 53 nA at 37 C} 440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 460 0 0 {name=RCT
w=0.5u
l=19.6m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 430 0 1 {name=l157 sig_type=std_logic lab=base}
C {lab_pin.sym} 400 490 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {9.8 MOhm: I_ct = V_BE / R_CT, equal to I_pt near 35 C with Q1 at four units} 440 470 0 0 0.2 0.2 {}
T {base driver} 3000 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -300 0 0 {name=MN3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -330 0 1 {name=l159 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 2980 -300 0 0 {name=l160 sig_type=std_logic lab=col1}
C {lab_pin.sym} 3020 -270 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -300 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {senses Q1's collector; weak inversion keeps col1 near 0.6 V} 3070 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -500 0 0 {name=MP3
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 -470 0 1 {name=l163 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 2980 -500 0 0 {name=l164 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 3020 -530 0 1 {name=l165 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3020 -500 0 1 {name=l166 sig_type=std_logic lab=VDDA}
T {diode load, sets the gain of the sense stage} 3070 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -500 0 0 {name=MPB
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 -470 0 1 {name=l167 sig_type=std_logic lab=base}
C {lab_pin.sym} 3380 -500 0 0 {name=l168 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 3420 -530 0 1 {name=l169 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3420 -500 0 1 {name=l170 sig_type=std_logic lab=VDDA}
T {drives the base node, carries I_ct plus base currents} 3470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 -300 0 0 {name=Cm
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3800 -330 0 1 {name=l171 sig_type=std_logic lab=base}
C {lab_pin.sym} 3800 -270 0 1 {name=l172 sig_type=std_logic lab=zero}
T {3.75 pF Miller across Q1, sets the loop's dominant pole} 3840 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 -100 0 0 {name=Rz
w=0.5u
l=2m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 -130 0 1 {name=l173 sig_type=std_logic lab=zero}
C {lab_pin.sym} 3800 -70 0 1 {name=l174 sig_type=std_logic lab=col1}
T {about 1 MOhm, places the zero for 65 deg or more} 3840 -90 0 0 0.2 0.2 {}
T {cascoded outputs} 4400 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -500 0 0 {name=MPO1
l=40u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 -470 0 1 {name=l175 sig_type=std_logic lab=ipt_top}
C {lab_pin.sym} 4380 -500 0 0 {name=l176 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4420 -530 0 1 {name=l177 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4420 -500 0 1 {name=l178 sig_type=std_logic lab=VDDA}
T {I_pt copy, sized as MP2} 4470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -300 0 0 {name=MPO1_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 -270 0 1 {name=l179 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 4380 -300 0 0 {name=l180 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 4420 -330 0 1 {name=l181 sig_type=std_logic lab=ipt_top}
C {lab_pin.sym} 4420 -300 0 1 {name=l182 sig_type=std_logic lab=VDDA}
T {cascode, short so that it adds no mismatch} 4470 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -500 0 0 {name=MPO2
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4820 -470 0 1 {name=l183 sig_type=std_logic lab=ict_top}
C {lab_pin.sym} 4780 -500 0 0 {name=l184 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 4820 -530 0 1 {name=l185 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4820 -500 0 1 {name=l186 sig_type=std_logic lab=VDDA}
T {I_ct copy, sized as MPB} 4870 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -300 0 0 {name=MPO2_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4820 -270 0 1 {name=l187 sig_type=std_logic lab=ict}
C {lab_pin.sym} 4780 -300 0 0 {name=l188 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 4820 -330 0 1 {name=l189 sig_type=std_logic lab=ict_top}
C {lab_pin.sym} 4820 -300 0 1 {name=l190 sig_type=std_logic lab=VDDA}
T {as MPO1_cas} 4870 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -500 0 0 {name=MC1a
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5220 -470 0 1 {name=l191 sig_type=std_logic lab=icmp1_top}
C {lab_pin.sym} 5180 -500 0 0 {name=l192 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5220 -530 0 1 {name=l193 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5220 -500 0 1 {name=l194 sig_type=std_logic lab=VDDA}
T {comparator bias is I_pt + I_ct, about 105 nA and nearly flat; kept at the first size because its mismatch only moves that bias and a larger gate slows pg} 5270 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -500 0 0 {name=MC1b
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5620 -470 0 1 {name=l195 sig_type=std_logic lab=icmp1_top}
C {lab_pin.sym} 5580 -500 0 0 {name=l196 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 5620 -530 0 1 {name=l197 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 5620 -500 0 1 {name=l198 sig_type=std_logic lab=VDDA}
T {with MC1a} 5670 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -300 0 0 {name=MC1_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5220 -270 0 1 {name=l199 sig_type=std_logic lab=icmp1}
C {lab_pin.sym} 5180 -300 0 0 {name=l200 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 5220 -330 0 1 {name=l201 sig_type=std_logic lab=icmp1_top}
C {lab_pin.sym} 5220 -300 0 1 {name=l202 sig_type=std_logic lab=VDDA}
T {one cascode for both halves} 5270 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -500 0 0 {name=MC2a
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6020 -470 0 1 {name=l203 sig_type=std_logic lab=icmp2_top}
C {lab_pin.sym} 5980 -500 0 0 {name=l204 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6020 -530 0 1 {name=l205 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 6020 -500 0 1 {name=l206 sig_type=std_logic lab=VDDA}
T {as MC1a} 6070 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -500 0 0 {name=MC2b
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6420 -470 0 1 {name=l207 sig_type=std_logic lab=icmp2_top}
C {lab_pin.sym} 6380 -500 0 0 {name=l208 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 6420 -530 0 1 {name=l209 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 6420 -500 0 1 {name=l210 sig_type=std_logic lab=VDDA}
T {as MC1b} 6470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6000 -300 0 0 {name=MC2_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6020 -270 0 1 {name=l211 sig_type=std_logic lab=icmp2}
C {lab_pin.sym} 5980 -300 0 0 {name=l212 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 6020 -330 0 1 {name=l213 sig_type=std_logic lab=icmp2_top}
C {lab_pin.sym} 6020 -300 0 1 {name=l214 sig_type=std_logic lab=VDDA}
T {as MC1_cas} 6070 -290 0 0 0.2 0.2 {}
T {cascode bias} 4400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 0 0 0 {name=Mcas_diode
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4420 30 0 1 {name=l215 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 4380 0 0 0 {name=l216 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 4420 -30 0 1 {name=l217 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 4420 0 0 1 {name=l218 sig_type=std_logic lab=VDDA}
T {narrow and long, so vcasp sits about 0.3 V below the bank's gates} 4470 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 200 0 0 {name=Mcas_sink
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4420 170 0 1 {name=l219 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 4380 200 0 0 {name=l220 sig_type=std_logic lab=sense}
C {lab_pin.sym} 4420 230 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 200 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {copies MN4, about 13 nA} 4470 210 0 0 0.2 0.2 {}
T {start-up} 7200 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 -500 0 0 {name=MU1
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7220 -470 0 1 {name=l223 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 7180 -500 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 -530 0 1 {name=l225 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7220 -500 0 1 {name=l226 sig_type=std_logic lab=VDDA}
T {weak pull-up, a few nA} 7270 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 -380 0 0 {name=MU2
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 7220 -350 0 1 {name=l227 sig_type=std_logic lab=start}
C {lab_pin.sym} 7180 -380 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7220 -410 0 1 {name=l229 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 7220 -380 0 1 {name=l230 sig_type=std_logic lab=VDDA}
T {stacked with MU1} 7270 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7500 -500 0 0 {name=Cst
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 7500 -530 0 1 {name=l231 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 7500 -470 0 1 {name=l232 sig_type=std_logic lab=start}
T {lifts start with the supply ramp} 7540 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7200 -150 0 0 {name=MS1
l=10u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7220 -180 0 1 {name=l233 sig_type=std_logic lab=pg}
C {lab_pin.sym} 7180 -150 0 0 {name=l234 sig_type=std_logic lab=start}
C {lab_pin.sym} 7220 -120 0 1 {name=l235 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 7220 -150 0 1 {name=l236 sig_type=std_logic lab=VSS}
T {kicks pg through MP2, twice MS3 because pg carries about four times the gate area} 7270 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7600 -150 0 0 {name=MS3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 7620 -180 0 1 {name=l237 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 7580 -150 0 0 {name=l238 sig_type=std_logic lab=start}
C {lab_pin.sym} 7620 -120 0 1 {name=l239 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 7620 -150 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {kicks the base driver in step with MS1, so col1 and the base rise together} 7670 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7400 50 0 0 {name=Rkick
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 7400 20 0 1 {name=l241 sig_type=std_logic lab=kick_tail}
C {lab_pin.sym} 7400 80 0 1 {name=l242 sig_type=std_logic lab=VSS}
T {1.05 MOhm shared source, bounds both kicks together at every corner} 7440 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 8000 -300 0 0 {name=Qs
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 8020 -330 0 1 {name=l243 sig_type=std_logic lab=qsense}
C {lab_pin.sym} 7980 -300 0 0 {name=l244 sig_type=std_logic lab=base}
C {lab_pin.sym} 8020 -270 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8020 -300 0 1 {name=l246 sig_type=std_logic lab=VSS}
T {one more unit on the base node; it conducts only once the base is near V_BE, so the release follows the pair and not the kick} 8070 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -500 0 0 {name=MPq
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8020 -470 0 1 {name=l247 sig_type=std_logic lab=qsense}
C {lab_pin.sym} 7980 -500 0 0 {name=l248 sig_type=std_logic lab=qsense}
C {lab_pin.sym} 8020 -530 0 1 {name=l249 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 8020 -500 0 1 {name=l250 sig_type=std_logic lab=VDDA}
T {diode for Qs, small so that it follows within about 1 us} 8070 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -500 0 0 {name=MP4
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 8420 -470 0 1 {name=l251 sig_type=std_logic lab=sense}
C {lab_pin.sym} 8380 -500 0 0 {name=l252 sig_type=std_logic lab=qsense}
C {lab_pin.sym} 8420 -530 0 1 {name=l253 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 8420 -500 0 1 {name=l254 sig_type=std_logic lab=VDDA}
T {copies Qs 1:1} 8470 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 -300 0 0 {name=MN4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8420 -330 0 1 {name=l255 sig_type=std_logic lab=sense}
C {lab_pin.sym} 8380 -300 0 0 {name=l256 sig_type=std_logic lab=sense}
C {lab_pin.sym} 8420 -270 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8420 -300 0 1 {name=l258 sig_type=std_logic lab=VSS}
T {diode} 8470 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 -100 0 0 {name=MS2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 8420 -130 0 1 {name=l259 sig_type=std_logic lab=start}
C {lab_pin.sym} 8380 -100 0 0 {name=l260 sig_type=std_logic lab=sense}
C {lab_pin.sym} 8420 -70 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8420 -100 0 1 {name=l262 sig_type=std_logic lab=VSS}
T {16 times MN4, holds start at VSS once Qs conducts, so the kick leaks below 0.1 nA} 8470 -90 0 0 0.2 0.2 {}
