v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drawn core, integrator array and the two comparators} -560 -780 0 0 0.3 0.3 {}
C {iopin.sym} -560 -640 3 0 {name=p1 lab=VDDA}
C {iopin.sym} -500 -680 3 0 {name=p2 lab=VDDD}
C {iopin.sym} -440 -720 3 0 {name=p3 lab=VSS}
C {iopin.sym} -380 -640 3 0 {name=p6 lab=vref}
C {iopin.sym} -320 -680 3 0 {name=p4 lab=vpt}
C {iopin.sym} -260 -720 3 0 {name=p5 lab=vct}
C {ipin.sym} -200 -640 3 0 {name=p7 lab=rstb}
C {ipin.sym} -140 -680 3 0 {name=p8 lab=swap}
C {ipin.sym} -80 -720 3 0 {name=p9 lab=swapb}
C {ipin.sym} -20 -640 3 0 {name=p14 lab=pdb}
C {ipin.sym} 40 -680 3 0 {name=p10 lab=ibias1}
C {ipin.sym} 100 -720 3 0 {name=p11 lab=ibias2}
C {opin.sym} 480 200 0 0 {name=p12 lab=out_pt}
C {opin.sym} 1080 200 0 0 {name=p13 lab=out_ct}
C {tsense_integ.sym} 300 -300 0 0 {name=xinteg}
T {C_ref 8, C_pt 4 and C_ct 4 units in one common-centroid array} 200 -420 0 0 0.2 0.2 {}
C {tsense_cmp.sym} 300 200 0 0 {name=xpt}
C {tsense_cmp.sym} 900 200 0 0 {name=xct}
T {PTAT and CTAT comparators are mirrored copies and see vref alike} 300 720 0 0 0.2 0.2 {}
N -560 -340 200 -340 {lab=VDDA}
N -560 60 200 60 {lab=VDDA}
N 500 60 800 60 {lab=VDDA}
N 500 60 500 460 {lab=VDDA}
N -560 460 500 460 {lab=VDDA}
N -560 -640 -560 -340 {lab=VDDA}
N -560 -340 -560 60 {lab=VDDA}
N -560 60 -560 460 {lab=VDDA}
N -500 100 200 100 {lab=VDDD}
N 524 100 800 100 {lab=VDDD}
N 524 100 524 480 {lab=VDDD}
N -500 480 524 480 {lab=VDDD}
N -500 -680 -500 100 {lab=VDDD}
N -500 100 -500 480 {lab=VDDD}
N -440 -300 200 -300 {lab=VSS}
N -440 140 200 140 {lab=VSS}
N 548 140 800 140 {lab=VSS}
N 548 140 548 500 {lab=VSS}
N -440 500 548 500 {lab=VSS}
N -440 -720 -440 -300 {lab=VSS}
N -440 -300 -440 140 {lab=VSS}
N -440 140 -440 500 {lab=VSS}
N -380 180 200 180 {lab=vref}
N 400 -340 440 -340 {lab=vref}
N 440 -340 440 -200 {lab=vref}
N 440 -200 -380 -200 {lab=vref}
N 572 180 800 180 {lab=vref}
N 572 180 572 520 {lab=vref}
N -380 520 572 520 {lab=vref}
N -380 -640 -380 -200 {lab=vref}
N -380 -200 -380 180 {lab=vref}
N -380 180 -380 520 {lab=vref}
N -320 220 200 220 {lab=vpt}
N 400 -300 480 -300 {lab=vpt}
N 480 -300 480 -180 {lab=vpt}
N 480 -180 -320 -180 {lab=vpt}
N -320 -680 -320 -180 {lab=vpt}
N -320 -180 -320 220 {lab=vpt}
N 400 -260 520 -260 {lab=vct}
N 520 -260 520 -160 {lab=vct}
N 520 -160 -260 -160 {lab=vct}
N 620 220 800 220 {lab=vct}
N 620 220 620 560 {lab=vct}
N -260 560 620 560 {lab=vct}
N -260 -720 -260 -160 {lab=vct}
N -260 -160 -260 560 {lab=vct}
N -200 -260 200 -260 {lab=rstb}
N -200 -640 -200 -260 {lab=rstb}
N -140 260 200 260 {lab=swap}
N 668 260 800 260 {lab=swap}
N 668 260 668 600 {lab=swap}
N -140 600 668 600 {lab=swap}
N -140 -680 -140 260 {lab=swap}
N -140 260 -140 600 {lab=swap}
N -80 300 200 300 {lab=swapb}
N 692 300 800 300 {lab=swapb}
N 692 300 692 620 {lab=swapb}
N -80 620 692 620 {lab=swapb}
N -80 -720 -80 300 {lab=swapb}
N -80 300 -80 620 {lab=swapb}
N -20 340 200 340 {lab=pdb}
N 716 340 800 340 {lab=pdb}
N 716 340 716 640 {lab=pdb}
N -20 640 716 640 {lab=pdb}
N -20 -640 -20 340 {lab=pdb}
N -20 340 -20 640 {lab=pdb}
N 40 380 200 380 {lab=ibias1}
N 40 -680 40 380 {lab=ibias1}
N 764 380 800 380 {lab=ibias2}
N 764 380 764 680 {lab=ibias2}
N 100 680 764 680 {lab=ibias2}
N 100 -720 100 680 {lab=ibias2}
N 400 200 480 200 {lab=out_pt}
N 1000 200 1080 200 {lab=out_ct}
