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
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -470 0 1 {name=l1 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 -500 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -530 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} -280 -500 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {pair mirror, long for matching and 1/(gm ro) above 0.1%} -230 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -500 0 0 {name=MP2
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -470 0 1 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 -500 0 0 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 -530 0 1 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 120 -500 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {matches MP1, weak inversion so V_SG + V_BE fits 1.35 V} 170 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -280 -330 0 1 {name=l9 sig_type=std_logic lab=col1}
C {lab_pin.sym} -320 -300 0 0 {name=l10 sig_type=std_logic lab=base1}
C {lab_pin.sym} -280 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {unit emitter} -230 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 -230 0 0 {name=RB
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -500 -260 0 1 {name=l13 sig_type=std_logic lab=base}
C {lab_pin.sym} -500 -200 0 1 {name=l14 sig_type=std_logic lab=base1}
T {equal to R_PT, cancels the base current of Q2 in R_PT} -460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -330 0 1 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 -300 0 0 {name=l16 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 -270 0 1 {name=l17 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {8 separate units, 8:1 area} 170 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -180 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -210 0 1 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 -180 0 0 {name=l20 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 -150 0 1 {name=l21 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -180 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 170 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 -60 0 0 {name=Q2c
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -90 0 1 {name=l23 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 -60 0 0 {name=l24 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 -30 0 1 {name=l25 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 -60 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 60 0 0 {name=Q2d
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 30 0 1 {name=l27 sig_type=std_logic lab=pg}
C {lab_pin.sym} 80 60 0 0 {name=l28 sig_type=std_logic lab=base}
C {lab_pin.sym} 120 90 0 1 {name=l29 sig_type=std_logic lab=emit}
C {lab_pin.sym} 120 60 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 170 70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=Q2e
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -330 0 1 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -300 0 0 {name=l32 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 -270 0 1 {name=l33 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 -300 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 370 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -180 0 0 {name=Q2f
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -210 0 1 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -180 0 0 {name=l36 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 -150 0 1 {name=l37 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 -180 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 370 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -60 0 0 {name=Q2g
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -90 0 1 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 -60 0 0 {name=l40 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 -30 0 1 {name=l41 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 -60 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 370 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 60 0 0 {name=Q2h
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 30 0 1 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 280 60 0 0 {name=l44 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 90 0 1 {name=l45 sig_type=std_logic lab=emit}
C {lab_pin.sym} 320 60 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {unit of the 8x side, one instance each} 370 70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RPT
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -230 0 1 {name=l47 sig_type=std_logic lab=emit}
C {lab_pin.sym} 500 -170 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {1.05 MOhm: I_pt = ln(8) kT/q / R_PT, about 53 nA at 37 C} 540 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RCT
w=0.5u
l=21m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -30 0 1 {name=l49 sig_type=std_logic lab=base}
C {lab_pin.sym} 500 30 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {10.5 MOhm: I_ct = V_BE / R_CT, equal to I_pt near 35 C} 540 10 0 0 0.2 0.2 {}
T {base driver} 800 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -300 0 0 {name=MN3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -330 0 1 {name=l51 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 780 -300 0 0 {name=l52 sig_type=std_logic lab=col1}
C {lab_pin.sym} 820 -270 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -300 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {senses Q1's collector; weak inversion keeps col1 near 0.6 V} 870 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=MP3
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -470 0 1 {name=l55 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 780 -500 0 0 {name=l56 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 820 -530 0 1 {name=l57 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 820 -500 0 1 {name=l58 sig_type=std_logic lab=VDDA}
T {diode load, sets the gain of the sense stage} 870 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -500 0 0 {name=MPB
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -470 0 1 {name=l59 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1180 -500 0 0 {name=l60 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 1220 -530 0 1 {name=l61 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 -500 0 1 {name=l62 sig_type=std_logic lab=VDDA}
T {drives the base node, carries I_ct plus base currents} 1270 -490 0 0 0.2 0.2 {}
C {vsource.sym} 1200 -300 0 0 {name=Vloop value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 1200 -330 0 1 {name=l63 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1200 -270 0 1 {name=l64 sig_type=std_logic lab=base}
T {loop probe, zero in normal use} 1240 -290 0 0 0.2 0.2 {}
C {isource.sym} 1200 -100 0 0 {name=Iloop value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} 1200 -130 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -70 0 1 {name=l66 sig_type=std_logic lab=base}
T {loop probe, zero in normal use} 1240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -300 0 0 {name=Cm
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -330 0 1 {name=l67 sig_type=std_logic lab=base}
C {lab_pin.sym} 1500 -270 0 1 {name=l68 sig_type=std_logic lab=zero}
T {3.75 pF Miller across Q1, sets the loop's dominant pole} 1540 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -100 0 0 {name=Rz
w=0.5u
l=2m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -130 0 1 {name=l69 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1500 -70 0 1 {name=l70 sig_type=std_logic lab=col1}
T {about 1 MOhm, places the zero for 65 deg or more} 1540 -90 0 0 0.2 0.2 {}
T {outputs} 1800 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -500 0 0 {name=MPO1
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -470 0 1 {name=l71 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 1780 -500 0 0 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -530 0 1 {name=l73 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -500 0 1 {name=l74 sig_type=std_logic lab=VDDA}
T {I_pt copy, sized as MP2} 1870 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -500 0 0 {name=MPO2
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -470 0 1 {name=l75 sig_type=std_logic lab=ict}
C {lab_pin.sym} 2080 -500 0 0 {name=l76 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 2120 -530 0 1 {name=l77 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 -500 0 1 {name=l78 sig_type=std_logic lab=VDDA}
T {I_ct copy, sized as MPB} 2170 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MC1a
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -270 0 1 {name=l79 sig_type=std_logic lab=icmp1}
C {lab_pin.sym} 1780 -300 0 0 {name=l80 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -330 0 1 {name=l81 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -300 0 1 {name=l82 sig_type=std_logic lab=VDDA}
T {comparator bias is I_pt + I_ct, about 105 nA and nearly flat} 1870 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MC1b
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -270 0 1 {name=l83 sig_type=std_logic lab=icmp1}
C {lab_pin.sym} 2080 -300 0 0 {name=l84 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 2120 -330 0 1 {name=l85 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 -300 0 1 {name=l86 sig_type=std_logic lab=VDDA}
T {with MC1a} 2170 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MC2a
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -70 0 1 {name=l87 sig_type=std_logic lab=icmp2}
C {lab_pin.sym} 1780 -100 0 0 {name=l88 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1820 -130 0 1 {name=l89 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1820 -100 0 1 {name=l90 sig_type=std_logic lab=VDDA}
T {as MC1a} 1870 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MC2b
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -70 0 1 {name=l91 sig_type=std_logic lab=icmp2}
C {lab_pin.sym} 2080 -100 0 0 {name=l92 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 2120 -130 0 1 {name=l93 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 -100 0 1 {name=l94 sig_type=std_logic lab=VDDA}
T {as MC1b} 2170 -90 0 0 0.2 0.2 {}
T {start-up} 2500 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -500 0 0 {name=MU1
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -470 0 1 {name=l95 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 2480 -500 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -530 0 1 {name=l97 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2520 -500 0 1 {name=l98 sig_type=std_logic lab=VDDA}
T {weak pull-up, a few nA} 2570 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -380 0 0 {name=MU2
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -350 0 1 {name=l99 sig_type=std_logic lab=start}
C {lab_pin.sym} 2480 -380 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -410 0 1 {name=l101 sig_type=std_logic lab=pullup}
C {lab_pin.sym} 2520 -380 0 1 {name=l102 sig_type=std_logic lab=VDDA}
T {stacked with MU1} 2570 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 -500 0 0 {name=Cst
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 -530 0 1 {name=l103 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2800 -470 0 1 {name=l104 sig_type=std_logic lab=start}
T {lifts start with the supply ramp} 2840 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -150 0 0 {name=MS1
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -180 0 1 {name=l105 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2480 -150 0 0 {name=l106 sig_type=std_logic lab=start}
C {lab_pin.sym} 2520 -120 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2520 -150 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {kick; long so that the kick does not drive Q1 into saturation} 2570 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -500 0 0 {name=MP4
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -470 0 1 {name=l109 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3080 -500 0 0 {name=l110 sig_type=std_logic lab=gdrv}
C {lab_pin.sym} 3120 -530 0 1 {name=l111 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 3120 -500 0 1 {name=l112 sig_type=std_logic lab=VDDA}
T {senses the running loop} 3170 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -300 0 0 {name=MN4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -330 0 1 {name=l113 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3080 -300 0 0 {name=l114 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3120 -270 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {diode} 3170 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -100 0 0 {name=MS2
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 -130 0 1 {name=l117 sig_type=std_logic lab=start}
C {lab_pin.sym} 3080 -100 0 0 {name=l118 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3120 -70 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {holds start at VSS once running, so MS1 leaks below 0.1 nA} 3170 -90 0 0 0.2 0.2 {}
