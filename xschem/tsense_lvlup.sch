v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -460 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -300 -420 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=in}
C {opin.sym} -300 -340 0 0 {name=p5 lab=out}
C {opin.sym} -300 -300 0 0 {name=p6 lab=outb}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=Mip
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDDD}
T {input inverter on VDDD} 60 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=Min
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -280 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} -20 -250 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {inverter, 2:1 for mobility} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=Mpa
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -370 0 1 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 -400 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -430 0 1 {name=l11 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 320 -400 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {weak long latch load, so the pull-down wins at VGS = 1.08 V, ss, 0 C} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -400 0 0 {name=Mpb
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 670 -370 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 630 -400 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 670 -430 0 1 {name=l15 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 670 -400 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {matches Mpa} 710 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=Mna
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -280 0 1 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 -250 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} 320 -220 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -250 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {pull-down about 10x stronger than the latch load} 360 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -250 0 0 {name=Mnb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 670 -280 0 1 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 630 -250 0 0 {name=l22 sig_type=std_logic lab=inb}
C {lab_pin.sym} 670 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {matches Mna} 710 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -400 0 0 {name=Mpo
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -370 0 1 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -400 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 -430 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1020 -400 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {output inverter, drives 50 fF of switch gates} 1060 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -250 0 0 {name=Mno
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -280 0 1 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 -250 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 -220 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -250 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {output inverter} 1060 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=Mpq
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -370 0 1 {name=l33 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1280 -400 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 -430 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1320 -400 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {complement output, as Mpo} 1360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -250 0 0 {name=Mnq
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -280 0 1 {name=l37 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1280 -250 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 1320 -220 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -250 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as Mno} 1360 -210 0 0 0.2 0.2 {}
T {VDDD to VDDA level shifter, cross-coupled latch with no static path} -300 -620 0 0 0.3 0.3 {}
