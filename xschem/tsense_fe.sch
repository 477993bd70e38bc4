v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 0 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 40 800 0 1 {name=p2 lab=VSS}
C {opin.sym} 640 1480 0 0 {name=p3 lab=ipt}
C {opin.sym} 920 1480 0 0 {name=p4 lab=ict}
C {opin.sym} 1380 1480 0 0 {name=p5 lab=icmp1}
C {opin.sym} 1880 1480 0 0 {name=p6 lab=icmp2}

N 40 0 370 0 {lab=VDDA}
N 370 0 380 0 {lab=VDDA}
N 380 0 620 0 {lab=VDDA}
N 620 0 630 0 {lab=VDDA}
N 630 0 1540 0 {lab=VDDA}
N 1540 0 1550 0 {lab=VDDA}
N 1550 0 1920 0 {lab=VDDA}
N 1920 0 1930 0 {lab=VDDA}

N 40 800 370 800 {lab=VSS}
N 370 800 380 800 {lab=VSS}
N 380 800 620 800 {lab=VSS}
N 620 800 1580 800 {lab=VSS}
N 1580 800 1700 800 {lab=VSS}
N 1700 800 3400 800 {lab=VSS}

T {PTAT pair} 1180 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1570 120 0 1 {name=MP1
l=28.3u
w=11.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pair mirror at about 106 nA. Twice the first
W/L on the same 320 um2, so gm doubles with
the same gate capacitance, V_SG and V_T
mismatch, and the tail after start-up halves} 1200 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 120 0 0 {name=MP2
l=28.3u
w=11.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {matches MP1, weak inversion so V_SG + V_BE fits 1.35 V} 2000 110 0 0 0.2 0.2 {}
N 1550 90 1550 0 {lab=VDDA}
N 1550 120 1540 120 {lab=VDDA}
N 1540 120 1540 0 {lab=VDDA}
N 1920 90 1920 0 {lab=VDDA}
N 1920 120 1930 120 {lab=VDDA}
N 1930 120 1930 0 {lab=VDDA}
N 1590 120 1760 120 {lab=pg}
N 1760 120 1880 120 {lab=pg}
N 1760 120 1760 200 {lab=pg}
N 1760 200 1920 200 {lab=pg}
N 1920 150 1920 200 {lab=pg}
N 1920 200 1920 280 {lab=pg}
N 1550 150 1550 480 {lab=col1}

C {sg13g2_pr/npn13G2.sym} 1260 580 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1350 580 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1440 580 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 1530 580 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=1
}
T {four separate units of Q1,
each with its own area draw} 1620 600 0 0 0.2 0.2 {}
N 1280 550 1280 480 {lab=col1}
N 1370 550 1370 480 {lab=col1}
N 1460 550 1460 480 {lab=col1}
N 1550 550 1550 480 {lab=col1}
N 500 480 750 480 {lab=col1}
N 750 480 1210 480 {lab=col1}
N 1210 480 1280 480 {lab=col1}
N 1280 480 1370 480 {lab=col1}
N 1370 480 1460 480 {lab=col1}
N 1460 480 1550 480 {lab=col1}
C {lab_wire.sym} 900 480 0 0 {name=l1 sig_type=std_logic lab=col1}
N 1240 580 1240 520 {lab=base1}
N 1330 580 1330 520 {lab=base1}
N 1420 580 1420 520 {lab=base1}
N 1510 580 1510 520 {lab=base1}
N 1100 520 1240 520 {lab=base1}
N 1240 520 1330 520 {lab=base1}
N 1330 520 1420 520 {lab=base1}
N 1420 520 1510 520 {lab=base1}
C {lab_wire.sym} 1190 520 0 0 {name=l2 sig_type=std_logic lab=base1}
N 1280 610 1280 660 {lab=VSS}
N 1370 610 1370 660 {lab=VSS}
N 1460 610 1460 660 {lab=VSS}
N 1550 610 1550 660 {lab=VSS}
N 1280 580 1310 580 {lab=VSS}
N 1310 580 1310 660 {lab=VSS}
N 1370 580 1400 580 {lab=VSS}
N 1400 580 1400 660 {lab=VSS}
N 1460 580 1490 580 {lab=VSS}
N 1490 580 1490 660 {lab=VSS}
N 1550 580 1580 580 {lab=VSS}
N 1580 580 1580 660 {lab=VSS}
N 1280 660 1310 660 {lab=VSS}
N 1310 660 1370 660 {lab=VSS}
N 1370 660 1400 660 {lab=VSS}
N 1400 660 1460 660 {lab=VSS}
N 1460 660 1490 660 {lab=VSS}
N 1490 660 1550 660 {lab=VSS}
N 1550 660 1580 660 {lab=VSS}
N 1580 660 1580 800 {lab=VSS}

C {sg13g2_pr/rppd.sym} 1100 380 0 0 {name=RB
w=0.5u
l=1.05m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {equal to R_PT, cancels the
base current of Q2 in R_PT} 1230 340 0 0 0.2 0.2 {}
N 1100 240 1100 350 {lab=base}
N 1100 410 1100 520 {lab=base1}

C {sg13g2_pr/npn13G2.sym} 2000 380 0 0 {name=Q2_1
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2090 380 0 0 {name=Q2_2
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2180 380 0 0 {name=Q2_3
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2270 380 0 0 {name=Q2_4
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2360 380 0 0 {name=Q2_5
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2450 380 0 0 {name=Q2_6
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2540 380 0 0 {name=Q2_7
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2630 380 0 0 {name=Q2_8
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2720 380 0 0 {name=Q2_9
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2810 380 0 0 {name=Q2_10
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2900 380 0 0 {name=Q2_11
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2990 380 0 0 {name=Q2_12
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3080 380 0 0 {name=Q2_13
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3170 380 0 0 {name=Q2_14
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3260 380 0 0 {name=Q2_15
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3350 380 0 0 {name=Q2_16
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2000 640 0 0 {name=Q2_17
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2090 640 0 0 {name=Q2_18
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2180 640 0 0 {name=Q2_19
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2270 640 0 0 {name=Q2_20
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2360 640 0 0 {name=Q2_21
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2450 640 0 0 {name=Q2_22
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2540 640 0 0 {name=Q2_23
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2630 640 0 0 {name=Q2_24
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2720 640 0 0 {name=Q2_25
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2810 640 0 0 {name=Q2_26
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2900 640 0 0 {name=Q2_27
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 2990 640 0 0 {name=Q2_28
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3080 640 0 0 {name=Q2_29
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3170 640 0 0 {name=Q2_30
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3260 640 0 0 {name=Q2_31
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/npn13G2.sym} 3350 640 0 0 {name=Q2_32
model=npn13G2
spiceprefix=X
Nx=1
}
T {32 separate units of Q2, 8:1 against Q1, each with its own area draw} 2000 215 0 0 0.2 0.2 {}

N 2020 350 2020 280 {lab=pg}
N 2110 350 2110 280 {lab=pg}
N 2200 350 2200 280 {lab=pg}
N 2290 350 2290 280 {lab=pg}
N 2380 350 2380 280 {lab=pg}
N 2470 350 2470 280 {lab=pg}
N 2560 350 2560 280 {lab=pg}
N 2650 350 2650 280 {lab=pg}
N 2740 350 2740 280 {lab=pg}
N 2830 350 2830 280 {lab=pg}
N 2920 350 2920 280 {lab=pg}
N 3010 350 3010 280 {lab=pg}
N 3100 350 3100 280 {lab=pg}
N 3190 350 3190 280 {lab=pg}
N 3280 350 3280 280 {lab=pg}
N 3370 350 3370 280 {lab=pg}
N 2020 610 2020 540 {lab=pg}
N 2110 610 2110 540 {lab=pg}
N 2200 610 2200 540 {lab=pg}
N 2290 610 2290 540 {lab=pg}
N 2380 610 2380 540 {lab=pg}
N 2470 610 2470 540 {lab=pg}
N 2560 610 2560 540 {lab=pg}
N 2650 610 2650 540 {lab=pg}
N 2740 610 2740 540 {lab=pg}
N 2830 610 2830 540 {lab=pg}
N 2920 610 2920 540 {lab=pg}
N 3010 610 3010 540 {lab=pg}
N 3100 610 3100 540 {lab=pg}
N 3190 610 3190 540 {lab=pg}
N 3280 610 3280 540 {lab=pg}
N 3370 610 3370 540 {lab=pg}
N 1920 280 2020 280 {lab=pg}
N 2020 280 2110 280 {lab=pg}
N 2110 280 2200 280 {lab=pg}
N 2200 280 2290 280 {lab=pg}
N 2290 280 2380 280 {lab=pg}
N 2380 280 2470 280 {lab=pg}
N 2470 280 2560 280 {lab=pg}
N 2560 280 2650 280 {lab=pg}
N 2650 280 2740 280 {lab=pg}
N 2740 280 2830 280 {lab=pg}
N 2830 280 2920 280 {lab=pg}
N 2920 280 3010 280 {lab=pg}
N 3010 280 3100 280 {lab=pg}
N 3100 280 3190 280 {lab=pg}
N 3190 280 3280 280 {lab=pg}
N 3280 280 3370 280 {lab=pg}
N 3370 280 3430 280 {lab=pg}
N 3430 280 3430 540 {lab=pg}
N 2020 540 2110 540 {lab=pg}
N 2110 540 2200 540 {lab=pg}
N 2200 540 2290 540 {lab=pg}
N 2290 540 2380 540 {lab=pg}
N 2380 540 2470 540 {lab=pg}
N 2470 540 2560 540 {lab=pg}
N 2560 540 2650 540 {lab=pg}
N 2650 540 2740 540 {lab=pg}
N 2740 540 2830 540 {lab=pg}
N 2830 540 2920 540 {lab=pg}
N 2920 540 3010 540 {lab=pg}
N 3010 540 3100 540 {lab=pg}
N 3100 540 3190 540 {lab=pg}
N 3190 540 3280 540 {lab=pg}
N 3280 540 3370 540 {lab=pg}
N 3370 540 3430 540 {lab=pg}
C {lab_pin.sym} 3430 280 0 1 {name=l3 sig_type=std_logic lab=pg}

N 1980 380 1980 320 {lab=base}
N 2070 380 2070 320 {lab=base}
N 2160 380 2160 320 {lab=base}
N 2250 380 2250 320 {lab=base}
N 2340 380 2340 320 {lab=base}
N 2430 380 2430 320 {lab=base}
N 2520 380 2520 320 {lab=base}
N 2610 380 2610 320 {lab=base}
N 2700 380 2700 320 {lab=base}
N 2790 380 2790 320 {lab=base}
N 2880 380 2880 320 {lab=base}
N 2970 380 2970 320 {lab=base}
N 3060 380 3060 320 {lab=base}
N 3150 380 3150 320 {lab=base}
N 3240 380 3240 320 {lab=base}
N 3330 380 3330 320 {lab=base}
N 1980 640 1980 580 {lab=base}
N 2070 640 2070 580 {lab=base}
N 2160 640 2160 580 {lab=base}
N 2250 640 2250 580 {lab=base}
N 2340 640 2340 580 {lab=base}
N 2430 640 2430 580 {lab=base}
N 2520 640 2520 580 {lab=base}
N 2610 640 2610 580 {lab=base}
N 2700 640 2700 580 {lab=base}
N 2790 640 2790 580 {lab=base}
N 2880 640 2880 580 {lab=base}
N 2970 640 2970 580 {lab=base}
N 3060 640 3060 580 {lab=base}
N 3150 640 3150 580 {lab=base}
N 3240 640 3240 580 {lab=base}
N 3330 640 3330 580 {lab=base}
N 1960 240 1960 320 {lab=base}
N 1960 320 1960 580 {lab=base}
N 1960 320 1980 320 {lab=base}
N 1980 320 2070 320 {lab=base}
N 2070 320 2160 320 {lab=base}
N 2160 320 2250 320 {lab=base}
N 2250 320 2340 320 {lab=base}
N 2340 320 2430 320 {lab=base}
N 2430 320 2520 320 {lab=base}
N 2520 320 2610 320 {lab=base}
N 2610 320 2700 320 {lab=base}
N 2700 320 2790 320 {lab=base}
N 2790 320 2880 320 {lab=base}
N 2880 320 2970 320 {lab=base}
N 2970 320 3060 320 {lab=base}
N 3060 320 3150 320 {lab=base}
N 3150 320 3240 320 {lab=base}
N 3240 320 3330 320 {lab=base}
N 1960 580 1980 580 {lab=base}
N 1980 580 2070 580 {lab=base}
N 2070 580 2160 580 {lab=base}
N 2160 580 2250 580 {lab=base}
N 2250 580 2340 580 {lab=base}
N 2340 580 2430 580 {lab=base}
N 2430 580 2520 580 {lab=base}
N 2520 580 2610 580 {lab=base}
N 2610 580 2700 580 {lab=base}
N 2700 580 2790 580 {lab=base}
N 2790 580 2880 580 {lab=base}
N 2880 580 2970 580 {lab=base}
N 2970 580 3060 580 {lab=base}
N 3060 580 3150 580 {lab=base}
N 3150 580 3240 580 {lab=base}
N 3240 580 3330 580 {lab=base}

N 2020 410 2020 460 {lab=emit}
N 2110 410 2110 460 {lab=emit}
N 2200 410 2200 460 {lab=emit}
N 2290 410 2290 460 {lab=emit}
N 2380 410 2380 460 {lab=emit}
N 2470 410 2470 460 {lab=emit}
N 2560 410 2560 460 {lab=emit}
N 2650 410 2650 460 {lab=emit}
N 2740 410 2740 460 {lab=emit}
N 2830 410 2830 460 {lab=emit}
N 2920 410 2920 460 {lab=emit}
N 3010 410 3010 460 {lab=emit}
N 3100 410 3100 460 {lab=emit}
N 3190 410 3190 460 {lab=emit}
N 3280 410 3280 460 {lab=emit}
N 3370 410 3370 460 {lab=emit}
N 2020 670 2020 720 {lab=emit}
N 2110 670 2110 720 {lab=emit}
N 2200 670 2200 720 {lab=emit}
N 2290 670 2290 720 {lab=emit}
N 2380 670 2380 720 {lab=emit}
N 2470 670 2470 720 {lab=emit}
N 2560 670 2560 720 {lab=emit}
N 2650 670 2650 720 {lab=emit}
N 2740 670 2740 720 {lab=emit}
N 2830 670 2830 720 {lab=emit}
N 2920 670 2920 720 {lab=emit}
N 3010 670 3010 720 {lab=emit}
N 3100 670 3100 720 {lab=emit}
N 3190 670 3190 720 {lab=emit}
N 3280 670 3280 720 {lab=emit}
N 3370 670 3370 720 {lab=emit}
N 1990 460 2020 460 {lab=emit}
N 2020 460 2110 460 {lab=emit}
N 2110 460 2200 460 {lab=emit}
N 2200 460 2290 460 {lab=emit}
N 2290 460 2380 460 {lab=emit}
N 2380 460 2470 460 {lab=emit}
N 2470 460 2560 460 {lab=emit}
N 2560 460 2650 460 {lab=emit}
N 2650 460 2740 460 {lab=emit}
N 2740 460 2830 460 {lab=emit}
N 2830 460 2920 460 {lab=emit}
N 2920 460 3010 460 {lab=emit}
N 3010 460 3100 460 {lab=emit}
N 3100 460 3190 460 {lab=emit}
N 3190 460 3280 460 {lab=emit}
N 3280 460 3370 460 {lab=emit}
N 1990 460 1990 690 {lab=emit}
N 1990 690 1990 720 {lab=emit}
N 1990 720 2020 720 {lab=emit}
N 2020 720 2110 720 {lab=emit}
N 2110 720 2200 720 {lab=emit}
N 2200 720 2290 720 {lab=emit}
N 2290 720 2380 720 {lab=emit}
N 2380 720 2470 720 {lab=emit}
N 2470 720 2560 720 {lab=emit}
N 2560 720 2650 720 {lab=emit}
N 2650 720 2740 720 {lab=emit}
N 2740 720 2830 720 {lab=emit}
N 2830 720 2920 720 {lab=emit}
N 2920 720 3010 720 {lab=emit}
N 3010 720 3100 720 {lab=emit}
N 3100 720 3190 720 {lab=emit}
N 3190 720 3280 720 {lab=emit}
N 3280 720 3370 720 {lab=emit}
C {lab_wire.sym} 3200 720 0 0 {name=l4 sig_type=std_logic lab=emit}

N 2020 380 2050 380 {lab=VSS}
N 2110 380 2140 380 {lab=VSS}
N 2200 380 2230 380 {lab=VSS}
N 2290 380 2320 380 {lab=VSS}
N 2380 380 2410 380 {lab=VSS}
N 2470 380 2500 380 {lab=VSS}
N 2560 380 2590 380 {lab=VSS}
N 2650 380 2680 380 {lab=VSS}
N 2740 380 2770 380 {lab=VSS}
N 2830 380 2860 380 {lab=VSS}
N 2920 380 2950 380 {lab=VSS}
N 3010 380 3040 380 {lab=VSS}
N 3100 380 3130 380 {lab=VSS}
N 3190 380 3220 380 {lab=VSS}
N 3280 380 3310 380 {lab=VSS}
N 3370 380 3400 380 {lab=VSS}
N 2020 640 2050 640 {lab=VSS}
N 2110 640 2140 640 {lab=VSS}
N 2200 640 2230 640 {lab=VSS}
N 2290 640 2320 640 {lab=VSS}
N 2380 640 2410 640 {lab=VSS}
N 2470 640 2500 640 {lab=VSS}
N 2560 640 2590 640 {lab=VSS}
N 2650 640 2680 640 {lab=VSS}
N 2740 640 2770 640 {lab=VSS}
N 2830 640 2860 640 {lab=VSS}
N 2920 640 2950 640 {lab=VSS}
N 3010 640 3040 640 {lab=VSS}
N 3100 640 3130 640 {lab=VSS}
N 3190 640 3220 640 {lab=VSS}
N 3280 640 3310 640 {lab=VSS}
N 3370 640 3400 640 {lab=VSS}
N 2050 380 2050 490 {lab=VSS}
N 2140 380 2140 490 {lab=VSS}
N 2230 380 2230 490 {lab=VSS}
N 2320 380 2320 490 {lab=VSS}
N 2410 380 2410 490 {lab=VSS}
N 2500 380 2500 490 {lab=VSS}
N 2590 380 2590 490 {lab=VSS}
N 2680 380 2680 490 {lab=VSS}
N 2770 380 2770 490 {lab=VSS}
N 2860 380 2860 490 {lab=VSS}
N 2950 380 2950 490 {lab=VSS}
N 3040 380 3040 490 {lab=VSS}
N 3130 380 3130 490 {lab=VSS}
N 3220 380 3220 490 {lab=VSS}
N 3310 380 3310 490 {lab=VSS}
N 3400 380 3400 490 {lab=VSS}
N 2050 640 2050 750 {lab=VSS}
N 2140 640 2140 750 {lab=VSS}
N 2230 640 2230 750 {lab=VSS}
N 2320 640 2320 750 {lab=VSS}
N 2410 640 2410 750 {lab=VSS}
N 2500 640 2500 750 {lab=VSS}
N 2590 640 2590 750 {lab=VSS}
N 2680 640 2680 750 {lab=VSS}
N 2770 640 2770 750 {lab=VSS}
N 2860 640 2860 750 {lab=VSS}
N 2950 640 2950 750 {lab=VSS}
N 3040 640 3040 750 {lab=VSS}
N 3130 640 3130 750 {lab=VSS}
N 3220 640 3220 750 {lab=VSS}
N 3310 640 3310 750 {lab=VSS}
N 3400 640 3400 750 {lab=VSS}
N 2050 490 2140 490 {lab=VSS}
N 2140 490 2230 490 {lab=VSS}
N 2230 490 2320 490 {lab=VSS}
N 2320 490 2410 490 {lab=VSS}
N 2410 490 2500 490 {lab=VSS}
N 2500 490 2590 490 {lab=VSS}
N 2590 490 2680 490 {lab=VSS}
N 2680 490 2770 490 {lab=VSS}
N 2770 490 2860 490 {lab=VSS}
N 2860 490 2950 490 {lab=VSS}
N 2950 490 3040 490 {lab=VSS}
N 3040 490 3130 490 {lab=VSS}
N 3130 490 3220 490 {lab=VSS}
N 3220 490 3310 490 {lab=VSS}
N 3310 490 3400 490 {lab=VSS}
N 3400 490 3400 640 {lab=VSS}
N 2050 750 2140 750 {lab=VSS}
N 2140 750 2230 750 {lab=VSS}
N 2230 750 2320 750 {lab=VSS}
N 2320 750 2410 750 {lab=VSS}
N 2410 750 2500 750 {lab=VSS}
N 2500 750 2590 750 {lab=VSS}
N 2590 750 2680 750 {lab=VSS}
N 2680 750 2770 750 {lab=VSS}
N 2770 750 2860 750 {lab=VSS}
N 2860 750 2950 750 {lab=VSS}
N 2950 750 3040 750 {lab=VSS}
N 3040 750 3130 750 {lab=VSS}
N 3130 750 3220 750 {lab=VSS}
N 3220 750 3310 750 {lab=VSS}
N 3310 750 3400 750 {lab=VSS}
N 3400 750 3400 800 {lab=VSS}

C {sg13g2_pr/rppd.sym} 1700 740 0 0 {name=RPT
w=0.5u
l=1.05m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {525 kOhm: ln(8) kT/q / R_PT,
about 106 nA in the pair at 37 C} 1740 645 0 0 0.2 0.2 {}
N 1700 770 1700 800 {lab=VSS}
N 1700 710 1700 690 {lab=emit}
N 1700 690 1990 690 {lab=emit}
C {sg13g2_pr/rppd.sym} 620 650 0 0 {name=RCT
w=0.5u
l=10.2m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {5.1 MOhm: V_BE / R_CT, equal to
the pair current near 35 C with
Q1 at four units (half the first
9.8 MOhm, plus 4% for the 18 mV
that V_BE gains at twice the
current)} 410 560 0 0 0.2 0.2 {}
N 620 150 620 240 {lab=base}
N 620 240 705 240 {lab=base}
N 705 240 750 240 {lab=base}
N 750 240 1100 240 {lab=base}
N 1100 240 1960 240 {lab=base}
N 620 240 620 620 {lab=base}
N 620 680 620 800 {lab=VSS}
C {lab_wire.sym} 1400 240 0 0 {name=l5 sig_type=std_logic lab=base}

T {base driver} 20 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 380 0 1 {name=MN3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {senses Q1's collector, weak
inversion keeps col1 near 0.6 V} 90 365 0 0 0.2 0.2 {}
N 380 410 380 800 {lab=VSS}
N 380 380 370 380 {lab=VSS}
N 370 380 370 800 {lab=VSS}
N 420 380 500 380 {lab=col1}
N 500 380 500 480 {lab=col1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 1 {name=MP3
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {diode load, sets the gain of the sense stage} 60 90 0 0 0.2 0.2 {}
N 380 90 380 0 {lab=VDDA}
N 380 120 370 120 {lab=VDDA}
N 370 120 370 0 {lab=VDDA}
N 420 120 500 120 {lab=gdrv}
N 500 120 580 120 {lab=gdrv}
N 500 120 500 180 {lab=gdrv}
N 500 180 380 180 {lab=gdrv}
N 380 150 380 180 {lab=gdrv}
N 380 180 380 350 {lab=gdrv}
N 380 180 300 180 {lab=gdrv}
C {lab_pin.sym} 300 180 0 0 {name=l6 sig_type=std_logic lab=gdrv}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 120 0 0 {name=MPB
l=14.1u
w=5.66u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {drives the base node with I_ct plus base
currents. Twice MP3 in W/L on the first gate area} 710 80 0 0 0.2 0.2 {}
N 620 90 620 0 {lab=VDDA}
N 620 120 630 120 {lab=VDDA}
N 630 120 630 0 {lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 750 310 0 0 {name=Cm
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
T {3.75 pF Miller across Q1,
sets the loop's dominant pole} 850 285 0 0 0.2 0.2 {}
N 750 240 750 280 {lab=base}
N 750 340 750 380 {lab=zero}
C {lab_wire.sym} 750 365 0 0 {name=l7 sig_type=std_logic lab=zero}
C {sg13g2_pr/rppd.sym} 750 410 0 0 {name=Rz
w=0.5u
l=2m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {about 1 MOhm, places the
zero for 65 deg or more} 850 390 0 0 0.2 0.2 {}
N 750 440 750 480 {lab=col1}

T {cascoded outputs} 540 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1120 0 0 {name=MPO1
l=40u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {I_pt copy at half of MP2,
same gate area, about 53 nA} 660 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 1350 0 0 {name=MPO1_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {cascode, short so that
it adds no mismatch} 660 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1120 0 0 {name=MPO2
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {I_ct copy at half of MPB,
same gate area} 940 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1350 0 0 {name=MPO2_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as MPO1_cas} 940 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1120 0 0 {name=MC1a
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {comparator bias is I_pt + I_ct,
about 105 nA and nearly flat.
Small, because its mismatch
only moves that bias and a
larger gate slows pg} 1400 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1110 1120 0 0 {name=MC1b
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {with MC1a} 1210 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1350 0 0 {name=MC1_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {one cascode for both halves} 1400 1335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1120 0 0 {name=MC2a
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as MC1a} 1900 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1610 1120 0 0 {name=MC2b
l=20u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as MC1b} 1710 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1350 0 0 {name=MC2_cas
l=2u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as MC1_cas} 1900 1335 0 0 0.2 0.2 {}

N 120 1000 280 1000 {lab=VDDA}
N 280 1000 290 1000 {lab=VDDA}
N 290 1000 580 1000 {lab=VDDA}
N 580 1000 590 1000 {lab=VDDA}
N 590 1000 860 1000 {lab=VDDA}
N 860 1000 870 1000 {lab=VDDA}
N 870 1000 1130 1000 {lab=VDDA}
N 1130 1000 1140 1000 {lab=VDDA}
N 1140 1000 1320 1000 {lab=VDDA}
N 1320 1000 1330 1000 {lab=VDDA}
N 1330 1000 1630 1000 {lab=VDDA}
N 1630 1000 1640 1000 {lab=VDDA}
N 1640 1000 1820 1000 {lab=VDDA}
N 1820 1000 1830 1000 {lab=VDDA}
C {lab_pin.sym} 120 1000 0 0 {name=l28 sig_type=std_logic lab=VDDA}
N 580 1090 580 1000 {lab=VDDA}
N 580 1120 590 1120 {lab=VDDA}
N 590 1120 590 1000 {lab=VDDA}
N 580 1350 590 1350 {lab=VDDA}
N 590 1350 590 1120 {lab=VDDA}
N 860 1090 860 1000 {lab=VDDA}
N 860 1120 870 1120 {lab=VDDA}
N 870 1120 870 1000 {lab=VDDA}
N 860 1350 870 1350 {lab=VDDA}
N 870 1350 870 1120 {lab=VDDA}
N 1130 1090 1130 1000 {lab=VDDA}
N 1130 1120 1140 1120 {lab=VDDA}
N 1140 1120 1140 1000 {lab=VDDA}
N 1320 1090 1320 1000 {lab=VDDA}
N 1320 1120 1330 1120 {lab=VDDA}
N 1330 1120 1330 1000 {lab=VDDA}
N 1320 1350 1330 1350 {lab=VDDA}
N 1330 1350 1330 1120 {lab=VDDA}
N 1630 1090 1630 1000 {lab=VDDA}
N 1630 1120 1640 1120 {lab=VDDA}
N 1640 1120 1640 1000 {lab=VDDA}
N 1820 1090 1820 1000 {lab=VDDA}
N 1820 1120 1830 1120 {lab=VDDA}
N 1830 1120 1830 1000 {lab=VDDA}
N 1820 1350 1830 1350 {lab=VDDA}
N 1830 1350 1830 1120 {lab=VDDA}

C {lab_pin.sym} 400 1210 0 0 {name=l8 sig_type=std_logic lab=pg}
N 400 1210 540 1210 {lab=pg}
N 540 1210 1280 1210 {lab=pg}
N 1280 1210 1780 1210 {lab=pg}
N 540 1120 540 1210 {lab=pg}
N 1280 1120 1280 1210 {lab=pg}
N 1780 1120 1780 1210 {lab=pg}
C {lab_pin.sym} 400 1240 0 0 {name=l9 sig_type=std_logic lab=gdrv}
N 400 1240 820 1240 {lab=gdrv}
N 820 1240 1090 1240 {lab=gdrv}
N 1090 1240 1590 1240 {lab=gdrv}
N 820 1120 820 1240 {lab=gdrv}
N 1090 1120 1090 1240 {lab=gdrv}
N 1590 1120 1590 1240 {lab=gdrv}

N 580 1150 580 1320 {lab=ipt_top}
C {lab_wire.sym} 580 1300 0 0 {name=l10 sig_type=std_logic lab=ipt_top}
N 860 1150 860 1320 {lab=ict_top}
C {lab_wire.sym} 860 1300 0 0 {name=l11 sig_type=std_logic lab=ict_top}
N 1130 1150 1130 1280 {lab=icmp1_top}
N 1130 1280 1320 1280 {lab=icmp1_top}
N 1320 1150 1320 1280 {lab=icmp1_top}
N 1320 1280 1320 1320 {lab=icmp1_top}
C {lab_wire.sym} 1250 1280 0 0 {name=l12 sig_type=std_logic lab=icmp1_top}
N 1630 1150 1630 1280 {lab=icmp2_top}
N 1630 1280 1820 1280 {lab=icmp2_top}
N 1820 1150 1820 1280 {lab=icmp2_top}
N 1820 1280 1820 1320 {lab=icmp2_top}
C {lab_wire.sym} 1720 1280 0 0 {name=l13 sig_type=std_logic lab=icmp2_top}

N 540 1350 540 1430 {lab=vcasp}
N 820 1350 820 1430 {lab=vcasp}
N 1280 1350 1280 1430 {lab=vcasp}
N 1780 1350 1780 1430 {lab=vcasp}
N 280 1430 540 1430 {lab=vcasp}
N 540 1430 820 1430 {lab=vcasp}
N 820 1430 1280 1430 {lab=vcasp}
N 1280 1430 1780 1430 {lab=vcasp}
C {lab_wire.sym} 460 1430 0 0 {name=l14 sig_type=std_logic lab=vcasp}

N 580 1380 580 1480 {lab=ipt}
N 580 1480 640 1480 {lab=ipt}
N 860 1380 860 1480 {lab=ict}
N 860 1480 920 1480 {lab=ict}
N 1320 1380 1320 1480 {lab=icmp1}
N 1320 1480 1380 1480 {lab=icmp1}
N 1820 1380 1820 1480 {lab=icmp2}
N 1820 1480 1880 1480 {lab=icmp2}

T {cascode bias} 20 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1120 0 0 {name=Mcas_diode
l=60u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {narrow and long, so vcasp sits
about 0.3 V below the bank's gates} 20 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1560 0 0 {name=Mcas_sink
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {copies MN4, about 13 nA} 370 1570 0 0 0.2 0.2 {}
N 280 1090 280 1000 {lab=VDDA}
N 280 1120 290 1120 {lab=VDDA}
N 290 1120 290 1000 {lab=VDDA}
N 240 1120 240 1180 {lab=vcasp}
N 240 1180 280 1180 {lab=vcasp}
N 280 1150 280 1180 {lab=vcasp}
N 280 1180 280 1430 {lab=vcasp}
N 280 1430 280 1530 {lab=vcasp}
N 280 1590 280 1660 {lab=VSS}
N 280 1560 290 1560 {lab=VSS}
N 290 1560 290 1660 {lab=VSS}
N 120 1660 280 1660 {lab=VSS}
N 280 1660 290 1660 {lab=VSS}
C {lab_pin.sym} 120 1660 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 160 1560 240 1560 {lab=sense}
C {lab_pin.sym} 160 1560 0 0 {name=l15 sig_type=std_logic lab=sense}

T {start-up} 2050 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1120 0 0 {name=MU1
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {weak pull-up, a few nA. Its 30 um2 gate
sits on pdd, away from pd's fast edge} 2200 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1240 0 0 {name=MU2
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {stacked with MU1} 2200 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2650 1150 0 0 {name=Cst
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
T {on pdb: lifts start with the
supply ramp, and again when
pd falls without a ramp} 2740 1140 0 0 0.2 0.2 {}
N 2060 1000 2120 1000 {lab=VDDA}
N 2120 1000 2130 1000 {lab=VDDA}
N 2130 1000 2650 1000 {lab=VDDA}
N 2650 1000 3010 1000 {lab=VDDA}
N 3010 1000 3020 1000 {lab=VDDA}
N 3020 1000 3280 1000 {lab=VDDA}
N 3280 1000 3290 1000 {lab=VDDA}
C {lab_pin.sym} 2060 1000 0 0 {name=l30 sig_type=std_logic lab=VDDA}
N 2120 1090 2120 1000 {lab=VDDA}
N 2120 1120 2130 1120 {lab=VDDA}
N 2130 1120 2130 1000 {lab=VDDA}
N 2120 1240 2130 1240 {lab=VDDA}
N 2130 1240 2130 1120 {lab=VDDA}
N 2080 1120 2020 1120 {lab=pd}
C {lab_pin.sym} 2020 1120 0 0 {name=l40 sig_type=std_logic lab=pdd}
N 2080 1240 2050 1240 {lab=VSS}
N 2050 1240 2050 1480 {lab=VSS}
N 2120 1150 2120 1210 {lab=pullup}
C {lab_wire.sym} 2120 1190 0 0 {name=l16 sig_type=std_logic lab=pullup}
N 2650 1120 2650 1060 {lab=pdb}
C {lab_pin.sym} 2650 1060 0 1 {name=l41 sig_type=std_logic lab=pdb}
N 2120 1270 2120 1300 {lab=start}
N 2650 1180 2650 1300 {lab=start}
N 2120 1300 2550 1300 {lab=start}
N 2550 1300 2650 1300 {lab=start}
N 2650 1300 2800 1300 {lab=start}
N 2550 1300 2550 1710 {lab=start}
N 900 1710 1320 1710 {lab=start}
N 1320 1710 2550 1710 {lab=start}
C {lab_wire.sym} 2300 1300 0 0 {name=l17 sig_type=std_logic lab=start}

C {sg13g2_pr/sg13_hv_nmos.sym} 2420 1850 0 1 {name=MS1
l=10u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {kicks pg through MP2 for slow
supply ramps, three times MS3
because pg carries about
three times the gate area} 2150 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 1850 0 0 {name=MS3
l=10u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {kicks the base driver in step
with MS1, so col1 and the base
rise together} 2790 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2550 1970 0 0 {name=Rkick
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
T {1.05 MOhm shared source, bounds both
kicks together at every corner} 2400 2070 0 0 0.2 0.2 {}
N 2400 1820 2400 1770 {lab=pg}
N 2400 1770 2330 1770 {lab=pg}
C {lab_pin.sym} 2330 1770 0 0 {name=l18 sig_type=std_logic lab=pg}
N 2700 1820 2700 1770 {lab=gdrv}
N 2700 1770 2770 1770 {lab=gdrv}
C {lab_pin.sym} 2770 1770 0 1 {name=l19 sig_type=std_logic lab=gdrv}
N 2550 1710 2550 1850 {lab=start}
N 2440 1850 2550 1850 {lab=start}
N 2550 1850 2660 1850 {lab=start}
N 2400 1880 2400 1920 {lab=kick_tail}
N 2400 1920 2550 1920 {lab=kick_tail}
N 2550 1920 2700 1920 {lab=kick_tail}
N 2700 1920 2700 1880 {lab=kick_tail}
N 2550 1920 2550 1940 {lab=kick_tail}
C {lab_wire.sym} 2500 1920 0 0 {name=l20 sig_type=std_logic lab=kick_tail}
N 2550 2000 2550 2050 {lab=VSS}
N 2400 1850 2390 1850 {lab=VSS}
N 2390 1850 2390 2050 {lab=VSS}
N 2700 1850 2710 1850 {lab=VSS}
N 2710 1850 2710 2050 {lab=VSS}
N 960 2050 1020 2050 {lab=VSS}
N 1020 2050 1030 2050 {lab=VSS}
N 1030 2050 2390 2050 {lab=VSS}
N 2390 2050 2550 2050 {lab=VSS}
N 2550 2050 2710 2050 {lab=VSS}
N 2710 2050 3310 2050 {lab=VSS}
C {lab_pin.sym} 960 2050 0 0 {name=l31 sig_type=std_logic lab=VSS}

C {sg13g2_pr/npn13G2.sym} 3260 1380 0 0 {name=Qs
model=npn13G2
spiceprefix=X
Nx=1
}
T {one more unit on the base
node. It conducts only once
the base is near V_BE, so the
release follows the pair and
not the kick} 3360 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3260 1120 0 0 {name=MPq
l=4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {diode for Qs, small so
that it follows within
about 1 us} 3360 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 1120 0 1 {name=MP4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {copies Qs at half, so the detector and
the cascode bias stay near 13 nA} 2700 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1380 0 0 {name=MN4
l=4u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {diode} 3040 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2820 1380 0 1 {name=MS2
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {16 times MN4, holds
start at VSS once Qs
conducts, so the kick
leaks below 0.1 nA} 2570 1320 0 0 0.2 0.2 {}
N 3020 1090 3020 1000 {lab=VDDA}
N 3020 1120 3010 1120 {lab=VDDA}
N 3010 1120 3010 1000 {lab=VDDA}
N 3280 1090 3280 1000 {lab=VDDA}
N 3280 1120 3290 1120 {lab=VDDA}
N 3290 1120 3290 1000 {lab=VDDA}
N 3060 1120 3150 1120 {lab=qsense}
N 3150 1120 3240 1120 {lab=qsense}
N 3150 1120 3150 1180 {lab=qsense}
N 3150 1180 3280 1180 {lab=qsense}
N 3280 1150 3280 1180 {lab=qsense}
N 3280 1180 3280 1350 {lab=qsense}
C {lab_wire.sym} 3240 1180 0 0 {name=l21 sig_type=std_logic lab=qsense}
N 3200 1380 3240 1380 {lab=base}
C {lab_pin.sym} 3200 1380 0 0 {name=l22 sig_type=std_logic lab=base}
N 3280 1410 3280 1480 {lab=VSS}
N 3280 1380 3310 1380 {lab=VSS}
N 3310 1380 3310 1480 {lab=VSS}
N 3020 1150 3020 1300 {lab=sense}
N 3020 1300 3020 1350 {lab=sense}
N 2910 1300 3020 1300 {lab=sense}
N 2910 1380 2910 1300 {lab=sense}
N 2840 1380 2910 1380 {lab=sense}
N 2910 1380 2980 1380 {lab=sense}
C {lab_wire.sym} 2890 1380 0 0 {name=l23 sig_type=std_logic lab=sense}
N 3020 1410 3020 1480 {lab=VSS}
N 3020 1380 3030 1380 {lab=VSS}
N 3030 1380 3030 1480 {lab=VSS}
N 2800 1350 2800 1300 {lab=start}
N 2800 1410 2800 1480 {lab=VSS}
N 2800 1380 2790 1380 {lab=VSS}
N 2790 1380 2790 1480 {lab=VSS}
N 2050 1480 2790 1480 {lab=VSS}
N 2790 1480 2800 1480 {lab=VSS}
N 2800 1480 3020 1480 {lab=VSS}
N 3020 1480 3030 1480 {lab=VSS}
N 3030 1480 3280 1480 {lab=VSS}
N 3280 1480 3310 1480 {lab=VSS}
N 3310 1480 3310 2050 {lab=VSS}

C {sg13g2_pr/cap_cmim.sym} 1350 1800 0 0 {name=Ck
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
T {1 pF: while kc is held low the
supply ramp pulls pg down with
it, so pg ends the ramp near its
operating V_SG instead of near VDDA} 1450 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1800 0 0 {name=Ck2
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
T {as Ck on the base driver.
Sized with Ck so that col1
and the base arrive together
at every corner} 1900 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1970 0 0 {name=MSk
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {holds kc at VSS while start is high.
Once released kc floats and Ck and
Ck2 load neither gate line} 1110 1960 0 0 0.2 0.2 {}
N 1350 1770 1350 1750 {lab=pg}
N 1350 1750 1310 1750 {lab=pg}
C {lab_pin.sym} 1310 1750 0 0 {name=l24 sig_type=std_logic lab=pg}
N 1800 1770 1800 1750 {lab=gdrv}
N 1800 1750 1760 1750 {lab=gdrv}
C {lab_pin.sym} 1760 1750 0 0 {name=l25 sig_type=std_logic lab=gdrv}
N 1020 1940 1020 1890 {lab=kc}
N 1020 1890 1350 1890 {lab=kc}
N 1350 1890 1600 1890 {lab=kc}
N 1600 1890 1800 1890 {lab=kc}
N 1350 1830 1350 1890 {lab=kc}
N 1800 1830 1800 1890 {lab=kc}
C {lab_wire.sym} 1600 1890 0 0 {name=l26 sig_type=std_logic lab=kc}
N 900 1710 900 1970 {lab=start}
N 900 1970 980 1970 {lab=start}
N 1020 2000 1020 2050 {lab=VSS}
N 1020 1970 1030 1970 {lab=VSS}
N 1030 1970 1030 2050 {lab=VSS}

C {ipin.sym} 300 2340 0 0 {name=p7 lab=pdb}
C {ipin.sym} 800 2480 0 0 {name=p8 lab=pd}
T {power-down: both gate lines and kc to VDDA, col1 and start to VSS} 300 2080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2250 0 0 {name=MPDpg
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 2220 0 1 {name=lMPDpg_t sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 420 2280 0 1 {name=lMPDpg_b sig_type=std_logic lab=pg}
N 420 2250 440 2250 {lab=VDDA}
C {lab_pin.sym} 440 2250 0 1 {name=lMPDpg_w sig_type=std_logic lab=VDDA}
N 380 2250 380 2340 {lab=pdb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2250 0 0 {name=MPDgdrv
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2220 0 1 {name=lMPDgdrv_t sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 2280 0 1 {name=lMPDgdrv_b sig_type=std_logic lab=gdrv}
N 620 2250 640 2250 {lab=VDDA}
C {lab_pin.sym} 640 2250 0 1 {name=lMPDgdrv_w sig_type=std_logic lab=VDDA}
N 580 2250 580 2340 {lab=pdb}
N 300 2340 580 2340 {lab=pdb}

T {no switch on the base: RCT returns
it to VSS, and a clamp held every
npn13G2 at exactly zero bias} 760 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2250 0 0 {name=MNDcol1
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 2220 1120 2190 {lab=col1}
N 1120 2190 1210 2190 {lab=col1}
N 1210 2190 1210 480 {lab=col1}
N 1120 2250 1140 2250 {lab=VSS}
C {lab_pin.sym} 1140 2250 0 1 {name=lMNDcol1_w sig_type=std_logic lab=VSS}
N 1080 2250 1080 2340 {lab=pdd}
N 1120 2280 1120 2300 {lab=col1_off}
N 1120 2300 1440 2300 {lab=col1_off}
N 1440 2300 1440 2550 {lab=col1_off}
N 1440 2550 1480 2550 {lab=col1_off}
C {lab_wire.sym} 1360 2300 0 0 {name=l42 sig_type=std_logic lab=col1_off}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2580 0 0 {name=MNDclamp
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1480 2550 1520 2550 {lab=col1_off}
N 1480 2580 1480 2550 {lab=col1_off}
C {lab_pin.sym} 1520 2610 0 1 {name=lMNDclamp_b sig_type=std_logic lab=VSS}
N 1520 2580 1540 2580 {lab=VSS}
C {lab_pin.sym} 1540 2580 0 1 {name=lMNDclamp_w sig_type=std_logic lab=VSS}
T {diode under MNDcol1: col1 rests on
leakage a few tens of mV above VSS,
so Q1 never sits at zero bias, where
the kit's npn13G2 stalls the solver} 1600 2540 0 0 0.2 0.2 {}

N 1000 2340 1080 2340 {lab=pdd}
N 1080 2340 1180 2340 {lab=pdd}
C {lab_wire.sym} 1040 2340 0 0 {name=l43 sig_type=std_logic lab=pdd}
C {sg13g2_pr/cap_cmim.sym} 1000 2410 0 0 {name=Cpdd
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
N 1000 2340 1000 2380 {lab=pdd}
N 1000 2440 1000 2460 {lab=VSS}
C {lab_pin.sym} 1000 2460 0 0 {name=lCpdd_b sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1180 2410 0 0 {name=Rpdd
w=0.5u
l=2.1m
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 1180 2340 1180 2380 {lab=pdd}
N 1180 2440 1180 2480 {lab=pd}
T {1 MOhm into 40 fF and MU1's gate, about
0.15 pF: the col1 clamp and MU1 switch
about 150 ns after the gate lines} 560 2620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2250 0 0 {name=MNDstart
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1320 2220 1320 1710 {lab=start}
C {lab_pin.sym} 1320 2280 0 1 {name=lMNDstart_b sig_type=std_logic lab=VSS}
N 1320 2250 1340 2250 {lab=VSS}
C {lab_pin.sym} 1340 2250 0 1 {name=lMNDstart_w sig_type=std_logic lab=VSS}
N 1280 2250 1280 2480 {lab=pd}
N 800 2480 1180 2480 {lab=pd}
N 1180 2480 1280 2480 {lab=pd}

C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2250 0 0 {name=MPDkc
l=1u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2220 0 1 {name=lMPDkc_t sig_type=std_logic lab=VDDA}
N 1520 2280 1520 2300 {lab=kc}
N 1520 2300 1600 2300 {lab=kc}
N 1600 2300 1600 1890 {lab=kc}
N 1520 2250 1540 2250 {lab=VDDA}
C {lab_pin.sym} 1540 2250 0 1 {name=lMPDkc_w sig_type=std_logic lab=VDDA}
N 1480 2250 1480 2340 {lab=pdb}
C {lab_pin.sym} 1480 2340 0 0 {name=lMPDkc_g sig_type=std_logic lab=pdb}
T {kc rests at VDDA, so Ck and Ck2 hold no charge
and MSk pulling kc down gives a bounded kick} 1660 2220 0 0 0.2 0.2 {}
T {0.5u/1u: off, they leak pA into the running nodes} 300 2700 0 0 0.2 0.2 {}
