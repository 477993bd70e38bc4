v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -700 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -660 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 -620 0 0 {name=p3 lab=vref}
C {iopin.sym} -300 -580 0 0 {name=p4 lab=vpt}
C {iopin.sym} -300 -540 0 0 {name=p5 lab=vct}
C {ipin.sym} -300 -500 0 0 {name=p6 lab=rstb}
T {Integrator array, 1 pF cap_cmim units from each node to VDDA with PMOS reset switches} -300 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -450 0 0 {name=Cref1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -480 0 1 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 -420 0 1 {name=l2 sig_type=std_logic lab=VDDA}
T {1 pF unit, 25.8 um square at 1.5 fF/um2; top plate on the node, bottom plate on VDDA so supply moves are common} 30 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -450 0 0 {name=Cref2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -480 0 1 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 -420 0 1 {name=l4 sig_type=std_logic lab=VDDA}
T {} 130 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -450 0 0 {name=Cref3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -480 0 1 {name=l5 sig_type=std_logic lab=vref}
C {lab_pin.sym} 200 -420 0 1 {name=l6 sig_type=std_logic lab=VDDA}
T {} 230 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -450 0 0 {name=Cref4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -480 0 1 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 -420 0 1 {name=l8 sig_type=std_logic lab=VDDA}
T {} 330 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -450 0 0 {name=Cref5
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -480 0 1 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 -420 0 1 {name=l10 sig_type=std_logic lab=VDDA}
T {} 430 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -450 0 0 {name=Cref6
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -480 0 1 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 -420 0 1 {name=l12 sig_type=std_logic lab=VDDA}
T {} 530 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -450 0 0 {name=Cref7
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -480 0 1 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 600 -420 0 1 {name=l14 sig_type=std_logic lab=VDDA}
T {} 630 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -450 0 0 {name=Cref8
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -480 0 1 {name=l15 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 -420 0 1 {name=l16 sig_type=std_logic lab=VDDA}
T {} 730 -410 0 0 0.2 0.2 {}
T {C_ref, 8 units} 0 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=Cpt1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -230 0 1 {name=l17 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 0 -170 0 1 {name=l18 sig_type=std_logic lab=VDDA}
T {} 30 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=Cpt2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -230 0 1 {name=l19 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 100 -170 0 1 {name=l20 sig_type=std_logic lab=VDDA}
T {} 130 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=Cpt3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -230 0 1 {name=l21 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 200 -170 0 1 {name=l22 sig_type=std_logic lab=VDDA}
T {} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -200 0 0 {name=Cpt4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 -230 0 1 {name=l23 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 300 -170 0 1 {name=l24 sig_type=std_logic lab=VDDA}
T {} 330 -160 0 0 0.2 0.2 {}
T {C_pt, 4 units as Cref1} 0 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=Cct1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -230 0 1 {name=l25 sig_type=std_logic lab=vct}
C {lab_pin.sym} 500 -170 0 1 {name=l26 sig_type=std_logic lab=VDDA}
T {} 530 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=Cct2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -230 0 1 {name=l27 sig_type=std_logic lab=vct}
C {lab_pin.sym} 600 -170 0 1 {name=l28 sig_type=std_logic lab=VDDA}
T {} 630 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=Cct3
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -230 0 1 {name=l29 sig_type=std_logic lab=vct}
C {lab_pin.sym} 700 -170 0 1 {name=l30 sig_type=std_logic lab=VDDA}
T {} 730 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -200 0 0 {name=Cct4
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -230 0 1 {name=l31 sig_type=std_logic lab=vct}
C {lab_pin.sym} 800 -170 0 1 {name=l32 sig_type=std_logic lab=VDDA}
T {} 830 -160 0 0 0.2 0.2 {}
T {C_ct, 4 units as Cref1} 500 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=Mrref1
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l33 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 100 0 0 {name=l34 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 70 0 1 {name=l35 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 100 0 1 {name=l36 sig_type=std_logic lab=VDDA}
T {reset of C_ref, two devices for 8 pF so the gate area per farad equals vpt and vct (same injection per farad)} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=Mrref2
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 1 {name=l37 sig_type=std_logic lab=vref}
C {lab_pin.sym} -20 300 0 0 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 270 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l40 sig_type=std_logic lab=VDDA}
T {second C_ref reset device, as Mrref1} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=Mrpt
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 130 0 1 {name=l41 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 680 100 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 720 70 0 1 {name=l43 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 100 0 1 {name=l44 sig_type=std_logic lab=VDDA}
T {L=1u trades on-resistance (tens of kohm, 16 cycles are many time constants) for low leakage at ff, 70 C} 760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=Mrct
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 330 0 1 {name=l45 sig_type=std_logic lab=vct}
C {lab_pin.sym} 680 300 0 0 {name=l46 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 720 270 0 1 {name=l47 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 720 300 0 1 {name=l48 sig_type=std_logic lab=VDDA}
T {as Mrpt} 760 340 0 0 0.2 0.2 {}
