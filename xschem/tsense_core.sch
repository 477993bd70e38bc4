v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=VSS}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vpt}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vct}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vref}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=rstb}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=swap}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=swapb}
C {ipin.sym} -400 -240 0 0 {name=p14 lab=pdb}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=ibias1}
C {ipin.sym} -400 -160 0 0 {name=p11 lab=ibias2}
C {opin.sym} -400 -120 0 0 {name=p12 lab=out_pt}
C {opin.sym} -400 -80 0 0 {name=p13 lab=out_ct}
T {Drawn core, integrator array and the two comparators} -400 -700 0 0 0.3 0.3 {}
C {tsense_integ.sym} 300 -300 0 0 {name=xinteg}
C {lab_pin.sym} 200 -340 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 -300 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -260 0 0 {name=l3 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 -340 0 1 {name=l4 sig_type=std_logic lab=vref}
C {lab_pin.sym} 400 -300 0 1 {name=l5 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 400 -260 0 1 {name=l6 sig_type=std_logic lab=vct}
T {C_ref 8, C_pt 4 and C_ct 4 units in one common-centroid array} 200 -180 0 0 0.2 0.2 {}
C {tsense_cmp.sym} 300 200 0 0 {name=xpt}
C {lab_pin.sym} 200 60 0 0 {name=l7 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 200 100 0 0 {name=l8 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 200 140 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 180 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 200 220 0 0 {name=l11 sig_type=std_logic lab=vpt}
C {lab_pin.sym} 200 260 0 0 {name=l12 sig_type=std_logic lab=swap}
C {lab_pin.sym} 200 300 0 0 {name=l13 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 200 340 0 0 {name=l25 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 200 380 0 0 {name=l14 sig_type=std_logic lab=ibias1}
C {lab_pin.sym} 400 200 0 1 {name=l15 sig_type=std_logic lab=out_pt}
C {tsense_cmp.sym} 900 200 0 0 {name=xct}
C {lab_pin.sym} 800 60 0 0 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 100 0 0 {name=l17 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 800 140 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 180 0 0 {name=l19 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 220 0 0 {name=l20 sig_type=std_logic lab=vct}
C {lab_pin.sym} 800 260 0 0 {name=l21 sig_type=std_logic lab=swap}
C {lab_pin.sym} 800 300 0 0 {name=l22 sig_type=std_logic lab=swapb}
C {lab_pin.sym} 800 340 0 0 {name=l26 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 800 380 0 0 {name=l23 sig_type=std_logic lab=ibias2}
C {lab_pin.sym} 1000 200 0 1 {name=l24 sig_type=std_logic lab=out_ct}
T {PTAT and CTAT comparators are mirrored copies and see vref alike} 200 440 0 0 0.2 0.2 {}
