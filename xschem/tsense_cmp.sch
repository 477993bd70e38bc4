v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -860 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -300 -820 0 0 {name=p3 lab=VSS}
C {ipin.sym} -300 -780 0 0 {name=p4 lab=vref}
C {ipin.sym} -300 -740 0 0 {name=p5 lab=vin}
C {ipin.sym} -300 -700 0 0 {name=p6 lab=swap}
C {ipin.sym} -300 -660 0 0 {name=p7 lab=swapb}
C {ipin.sym} -300 -620 0 0 {name=p8 lab=ibias}
C {opin.sym} -300 -580 0 0 {name=p9 lab=out}
T {Continuous-time comparator, NMOS pair with cross-coupled PMOS load and VDDD output inverter} -300 -1000 0 0 0.3 0.3 {}
T {dummy well on vref} 0 -850 0 0 0.25 0.25 {}
T {The dummy well copies the switch well and is tied to vref, one in every comparator, so vref has two wells to substrate for each well on a ramp. Mdummy1 and Mdummy2 have their gates on VDDA and put 24 um of gate on vref. That makes up for the off switches, whose gates the vin well puts on the ramp (16 um), and for the vref switches being 8 um narrower than the ramp switches, so C_ref = 2 C_pt holds.} 0 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=Mdummy1
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -670 0 1 {name=l100 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 -700 0 0 {name=l101 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -730 0 1 {name=l102 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 -700 0 1 {name=l103 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -700 0 0 {name=Mdummy2
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -670 0 1 {name=l104 sig_type=std_logic lab=vref}
C {lab_pin.sym} 680 -700 0 0 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -730 0 1 {name=l106 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 -700 0 1 {name=l107 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -700 0 0 {name=Mdummy3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -670 0 1 {name=l108 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1380 -700 0 0 {name=l109 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 -730 0 1 {name=l110 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 -700 0 1 {name=l111 sig_type=std_logic lab=vref}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -700 0 0 {name=Mdummy4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -670 0 1 {name=l112 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2080 -700 0 0 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2120 -730 0 1 {name=l114 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2120 -700 0 1 {name=l115 sig_type=std_logic lab=vref}
T {swap switches, swap low gives inp = vin and inn = vref} 0 -650 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -550 0 0 {name=Mswp
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -520 0 1 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -20 -550 0 0 {name=l2 sig_type=std_logic lab=swap}
C {lab_pin.sym} 20 -580 0 1 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -550 0 1 {name=l4 sig_type=std_logic lab=vin}
T {The four switches share one n-well tied to vin, so V_SB is zero at the crossing and at most about 0.15 V forward after it. 12u in two fingers, with the small middle drain on the pair side.} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -550 0 0 {name=Mswn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -520 0 1 {name=l5 sig_type=std_logic lab=inn}
C {lab_pin.sym} 680 -550 0 0 {name=l6 sig_type=std_logic lab=swap}
C {lab_pin.sym} 720 -580 0 1 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 -550 0 1 {name=l8 sig_type=std_logic lab=vin}
T {4u is enough for a static input. The vref junctions sit in the vin well and couple vref to the ramp, so they are kept small.} 760 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -550 0 0 {name=Mswxp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -520 0 1 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1380 -550 0 0 {name=l10 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 1420 -580 0 1 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1420 -550 0 1 {name=l12 sig_type=std_logic lab=vin}
T {as Mswn} 1460 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -550 0 0 {name=Mswxn
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -520 0 1 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2080 -550 0 0 {name=l14 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 2120 -580 0 1 {name=l15 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 -550 0 1 {name=l16 sig_type=std_logic lab=vin}
T {as Mswp} 2160 -510 0 0 0.2 0.2 {}
T {load} 0 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=Mloadx
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -220 0 1 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -250 0 0 {name=l18 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 -280 0 1 {name=l19 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -250 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {diode load, about 65 nA at balance, short for a light node} 60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -250 0 0 {name=Mcrossx
l=0.5u
w=0.38u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -220 0 1 {name=l21 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 -250 0 0 {name=l22 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 -280 0 1 {name=l23 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 -250 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {cross-coupled at 0.76 of the diode, gain x7 and well below the latch point, on the 5 nm grid the generator draws} 760 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -250 0 0 {name=Mcrossy
l=0.5u
w=0.38u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -220 0 1 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 1380 -250 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} 1420 -280 0 1 {name=l27 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -250 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {as Mcrossx} 1460 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -250 0 0 {name=Mloady
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -220 0 1 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 2080 -250 0 0 {name=l30 sig_type=std_logic lab=y}
C {lab_pin.sym} 2120 -280 0 1 {name=l31 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2120 -250 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {as Mloadx} 2160 -210 0 0 0.2 0.2 {}
T {input pair and bleeds} 0 -50 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=Minp
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 20 0 1 {name=l33 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 50 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 80 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 50 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {weak inversion, about 0.57 V of V_GS at ss, 0 C} 60 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 50 0 0 {name=Minn
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 20 0 1 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 680 50 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 720 80 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 50 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {as Minp} 760 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 50 0 0 {name=Mbleedx
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 20 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 1380 50 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1420 80 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 50 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {about 15 nA keeps the off load conducting, so x and y swing less and recover sooner} 1460 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 50 0 0 {name=Mbleedy
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 20 0 1 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 2080 50 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 80 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 50 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as Mbleedx} 2160 90 0 0 0.2 0.2 {}
T {bias} 0 250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=Mbias
l=2u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 320 0 1 {name=l49 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 350 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 380 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {diode for the 100 nA input, wide so that the tail saturates at about 95 mV} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=Mtail
l=2u
w=32u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 320 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 350 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 380 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 350 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {two fingers of Mbias, 200 nA tail for the delay at the slow corner} 760 390 0 0 0.2 0.2 {}
T {output stage} 0 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 650 0 0 {name=Moutx
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 680 0 1 {name=l57 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 650 0 0 {name=l58 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 620 0 1 {name=l59 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 650 0 1 {name=l60 sig_type=std_logic lab=VDDA}
T {1.5x mirror of side x onto amp} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 650 0 0 {name=Mouty
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 680 0 1 {name=l61 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 650 0 0 {name=l62 sig_type=std_logic lab=y}
C {lab_pin.sym} 720 620 0 1 {name=l63 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 650 0 1 {name=l64 sig_type=std_logic lab=VDDA}
T {as Moutx, side y} 760 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 900 0 0 {name=Mmirror
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 870 0 1 {name=l65 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 680 900 0 0 {name=l66 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 720 930 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 900 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {returns side y to amp, small for a light node} 760 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mampn
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l69 sig_type=std_logic lab=amp}
C {lab_pin.sym} -20 900 0 0 {name=l70 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 930 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {as Mmirror} 60 940 0 0 0.2 0.2 {}
T {output inverter on VDDD} 1400 550 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 650 0 0 {name=Minvp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 680 0 1 {name=l73 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 650 0 0 {name=l74 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1420 620 0 1 {name=l75 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1420 650 0 1 {name=l76 sig_type=std_logic lab=VDDD}
T {amp swings to VDDA and VSS, so both devices turn fully off and no static current flows} 1460 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=Minvn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 870 0 1 {name=l77 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 900 0 0 {name=l78 sig_type=std_logic lab=amp}
C {lab_pin.sym} 1420 930 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {2:1 for mobility} 1460 940 0 0 0.2 0.2 {}
