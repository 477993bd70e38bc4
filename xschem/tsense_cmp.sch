v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1260 -640 -1170 -640 {lab=VDDA}
N -1170 -640 -1010 -640 {lab=VDDA}
N -1010 -640 20 -640 {lab=VDDA}
N 20 -640 220 -640 {lab=VDDA}
N 220 -640 420 -640 {lab=VDDA}
N 420 -640 620 -640 {lab=VDDA}
N 620 -640 1020 -640 {lab=VDDA}
N 1020 -640 1320 -640 {lab=VDDA}
N 1320 -640 1540 -640 {lab=VDDA}
N 1540 -570 1540 -640 {lab=VDDA}
N 1540 -540 1540 -570 {lab=VDDA}
N -1170 -560 -1170 -640 {lab=VDDA}
N -1010 -560 -1010 -640 {lab=VDDA}
N 20 -570 20 -640 {lab=VDDA}
N 20 -540 20 -570 {lab=VDDA}
N 220 -570 220 -640 {lab=VDDA}
N 220 -540 220 -570 {lab=VDDA}
N 420 -570 420 -640 {lab=VDDA}
N 420 -540 420 -570 {lab=VDDA}
N 620 -570 620 -640 {lab=VDDA}
N 620 -540 620 -570 {lab=VDDA}
N 1020 -570 1020 -640 {lab=VDDA}
N 1020 -540 1020 -570 {lab=VDDA}
N 1320 -570 1320 -640 {lab=VDDA}
N 1320 -540 1320 -570 {lab=VDDA}
N -1260 -500 -1130 -500 {lab=vref}
N -1130 -500 -1080 -500 {lab=vref}
N -1080 -500 -970 -500 {lab=vref}
N -970 -500 -730 -500 {lab=vref}
N -730 -500 -690 -500 {lab=vref}
N -690 -500 -570 -500 {lab=vref}
N -570 -500 -530 -500 {lab=vref}
N -530 -500 -320 -500 {lab=vref}
N -1130 -590 -1130 -560 {lab=vref}
N -1130 -560 -1130 -530 {lab=vref}
N -1130 -530 -1130 -500 {lab=vref}
N -970 -590 -970 -560 {lab=vref}
N -970 -560 -970 -530 {lab=vref}
N -970 -530 -970 -500 {lab=vref}
N -690 -590 -690 -560 {lab=vref}
N -690 -560 -690 -530 {lab=vref}
N -690 -530 -690 -500 {lab=vref}
N -730 -560 -730 -500 {lab=vref}
N -530 -590 -530 -560 {lab=vref}
N -530 -560 -530 -530 {lab=vref}
N -530 -530 -530 -500 {lab=vref}
N -570 -560 -570 -500 {lab=vref}
N -1080 -370 -1080 -500 {lab=vref}
N -320 -370 -320 -500 {lab=vref}
N -800 -370 -800 -420 {lab=vin}
N -560 -370 -560 -420 {lab=vin}
N -800 -420 -560 -420 {lab=vin}
N -960 -420 -800 -420 {lab=vin}
N -1080 -340 -960 -340 {lab=vin}
N -960 -340 -960 -420 {lab=vin}
N -320 -340 -240 -340 {lab=vin}
N -800 -340 -800 -370 {lab=vin}
N -560 -340 -560 -370 {lab=vin}
N -1080 -310 -1080 -260 {lab=inn}
N -1080 -260 -800 -260 {lab=inn}
N -800 -310 -800 -260 {lab=inn}
N -800 -260 -800 -80 {lab=inn}
N -800 -80 -500 -80 {lab=inn}
N -500 -80 700 -80 {lab=inn}
N 700 -80 700 -200 {lab=inn}
N 700 -200 660 -200 {lab=inn}
N -560 -310 -560 -260 {lab=inp}
N -560 -260 -320 -260 {lab=inp}
N -320 -310 -320 -260 {lab=inp}
N -320 -260 -320 -200 {lab=inp}
N -320 -200 -120 -200 {lab=inp}
N -120 -200 -20 -200 {lab=inp}
N 20 -510 20 -480 {lab=x}
N -20 -540 -20 -480 {lab=x}
N -20 -480 20 -480 {lab=x}
N -140 -480 -20 -480 {lab=x}
N -140 -420 -140 -480 {lab=x}
N 20 -480 20 -460 {lab=x}
N 20 -460 220 -460 {lab=x}
N 220 -510 220 -460 {lab=x}
N 220 -460 380 -540 {lab=x}
N 20 -460 20 -300 {lab=x}
N 20 -300 20 -230 {lab=x}
N 20 -300 1240 -300 {lab=x}
N 1240 -300 1240 -540 {lab=x}
N 1240 -540 1280 -540 {lab=x}
N 620 -510 620 -480 {lab=y}
N 660 -540 660 -480 {lab=y}
N 620 -480 660 -480 {lab=y}
N 660 -480 780 -480 {lab=y}
N 780 -420 780 -480 {lab=y}
N 780 -480 980 -480 {lab=y}
N 980 -480 980 -540 {lab=y}
N 620 -480 620 -460 {lab=y}
N 420 -460 620 -460 {lab=y}
N 420 -510 420 -460 {lab=y}
N 420 -460 260 -540 {lab=y}
N 620 -460 620 -230 {lab=y}
N 20 -170 20 -130 {lab=tail}
N 620 -170 620 -130 {lab=tail}
N 20 -130 220 -130 {lab=tail}
N 220 -130 320 -130 {lab=tail}
N 320 -130 620 -130 {lab=tail}
N 220 -160 220 -130 {lab=tail}
N 220 -220 220 -190 {lab=VDDA}
N 220 -250 220 -220 {lab=VDDA}
N 320 -130 320 10 {lab=tail}
N 20 -200 100 -200 {lab=VSS}
N 540 -200 620 -200 {lab=VSS}
N -140 -390 -140 -360 {lab=VSS}
N -140 -360 -140 -330 {lab=VSS}
N 780 -390 780 -360 {lab=VSS}
N 780 -360 780 -330 {lab=VSS}
N 0 -20 120 -20 {lab=ibias}
N 120 10 120 -20 {lab=ibias}
N 120 -20 220 -20 {lab=ibias}
N 220 -20 220 40 {lab=ibias}
N 160 40 220 40 {lab=ibias}
N 220 40 280 40 {lab=ibias}
N 120 40 120 70 {lab=VSS}
N 120 70 120 140 {lab=VSS}
N 320 40 320 70 {lab=VSS}
N 320 70 320 140 {lab=VSS}
N 1020 -510 1020 -20 {lab=mirror}
N 1020 -20 1020 10 {lab=mirror}
N 1020 -20 1100 -20 {lab=mirror}
N 1100 -20 1100 40 {lab=mirror}
N 1060 40 1100 40 {lab=mirror}
N 1100 40 1280 40 {lab=mirror}
N 1320 -510 1320 -180 {lab=amp}
N 1320 -180 1320 10 {lab=amp}
N 1320 -180 1540 -180 {lab=amp}
N 1540 -260 1580 -260 {lab=amp}
N 1540 -260 1540 -180 {lab=amp}
N 1540 -510 1540 -260 {lab=amp}
N 1540 -180 1540 -100 {lab=amp}
N 1460 -540 1500 -540 {lab=pdb}
N 1540 -100 1580 -100 {lab=amp}
N 1020 40 1020 70 {lab=VSS}
N 1020 70 1020 140 {lab=VSS}
N 1320 40 1320 70 {lab=VSS}
N 1320 70 1320 140 {lab=VSS}
N 1620 -230 1620 -180 {lab=out}
N 1620 -180 1620 -130 {lab=out}
N 1620 -180 1720 -180 {lab=out}
N 1620 -260 1620 -290 {lab=VDDD}
N 1620 -290 1620 -360 {lab=VDDD}
N 1620 -360 1680 -360 {lab=VDDD}
N 1620 -100 1620 -70 {lab=VSS}
N 1620 -70 1620 140 {lab=VSS}
N -1260 140 120 140 {lab=VSS}
N 120 140 320 140 {lab=VSS}
N 320 140 1020 140 {lab=VSS}
N 1020 140 1320 140 {lab=VSS}
N 1320 140 1620 140 {lab=VSS}
C {iopin.sym} -1260 -640 0 1 {name=p1 lab=VDDA}
C {iopin.sym} 1680 -360 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -1260 140 0 1 {name=p3 lab=VSS}
C {ipin.sym} -1260 -500 0 0 {name=p4 lab=vref}
C {ipin.sym} -960 -420 0 0 {name=p5 lab=vin}
C {ipin.sym} -1120 -340 0 0 {name=p6 lab=swap}
C {ipin.sym} -840 -340 0 0 {name=p7 lab=swapb}
C {ipin.sym} 0 -20 0 0 {name=p8 lab=ibias}
C {ipin.sym} 1460 -540 0 0 {name=p10 lab=pdb}
C {opin.sym} 1720 -180 0 0 {name=p9 lab=out}
C {lab_wire.sym} -120 -200 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_wire.sym} -500 -80 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_wire.sym} 20 -300 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_wire.sym} 620 -460 0 0 {name=l14 sig_type=std_logic lab=y}
C {lab_wire.sym} 320 -130 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_wire.sym} 1020 -20 0 0 {name=l16 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 1320 -180 0 0 {name=l17 sig_type=std_logic lab=amp}
T {Continuous-time comparator, NMOS pair with cross-coupled PMOS load and VDDD output inverter} -1260 -1000 0 0 0.4 0.4 {}
T {dummy well on vref} -1260 -900 0 0 0.25 0.25 {}
T {The dummy well copies the switch well and is tied to vref, one in every comparator, so vref
has two wells to substrate for each well on a ramp. Mdummy1 and Mdummy2 have their gates on
VDDA and put 24 um of gate on vref. That makes up for the off switches, whose gates the vin
well puts on the ramp (16 um), and for the vref switches being 8 um narrower than the ramp
switches, so C_ref = 2 C_pt holds.} -1260 -860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1150 -560 0 0 {name=Mdummy1
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -990 -560 0 0 {name=Mdummy2
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -710 -560 0 0 {name=Mdummy3
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -550 -560 0 0 {name=Mdummy4
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {swap switches, swap low gives inp = vin and inn = vref} -1260 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -340 0 0 {name=Mswp
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {The four switches share one n-well tied to vin, so V_SB is zero
at the crossing and at most about 0.15 V forward after it. 12u in
two fingers, with the small middle drain on the pair side.} -780 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -340 0 0 {name=Mswn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {4u is enough for a static input. The vref
junctions sit in the vin well and couple
vref to the ramp, so they are kept small.} -1060 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -340 -340 0 0 {name=Mswxp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -360 -340 0 0 {name=l2 sig_type=std_logic lab=swapb}
C {lab_pin.sym} -240 -340 0 1 {name=l3 sig_type=std_logic lab=vin}
T {as Mswn} -300 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -340 0 0 {name=Mswxn
l=0.45u
w=12u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -600 -340 0 0 {name=l4 sig_type=std_logic lab=swap}
T {as Mswp} -780 -285 0 0 0.2 0.2 {}
T {load} 240 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -540 0 0 {name=Mloadx
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {diode load, about 65 nA at
balance, short for a light node} -250 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -540 0 1 {name=Mcrossx
l=0.5u
w=0.38u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {cross-coupled at 0.76 of the diode, gain x7
and well below the latch point, on the 5 nm
grid the generator draws} 40 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -540 0 0 {name=Mcrossy
l=0.5u
w=0.38u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as Mcrossx} 480 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -540 0 1 {name=Mloady
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as Mloadx} 680 -600 0 0 0.2 0.2 {}
T {input pair and bleeds} 300 -285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=Minp
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {weak inversion, about 0.57 V
of V_GS at ss, 0 C} -290 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -200 0 1 {name=Minn
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 540 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {as Minp} 710 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -390 0 0 {name=Mbleedx
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -390 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -140 -330 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {about 15 nA keeps the off load
conducting, so x and y swing
less and recover sooner} -300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -390 0 1 {name=Mbleedy
l=2u
w=2.4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -390 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 780 -330 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {as Mbleedx} 850 -362 0 0 0.2 0.2 {}
T {bias} 140 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 40 0 1 {name=Mbias
l=2u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {diode for the 100 nA input, wide so
that the tail saturates at about 95 mV} -170 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 40 0 0 {name=Mtail
l=2u
w=32u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {two fingers of Mbias, 200 nA tail
for the delay at the slow corner} 420 20 0 0 0.2 0.2 {}
T {output stage} 1100 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -540 0 0 {name=Moutx
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {1.5x mirror of side x onto amp} 1340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -540 0 0 {name=Mouty
l=0.5u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as Moutx, side y} 1040 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 40 0 1 {name=Mmirror
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {returns side y to amp,
small for a light node} 810 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 40 0 0 {name=Mampn
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as Mmirror} 1400 30 0 0 0.2 0.2 {}
T {output inverter on VDDD} 1560 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -260 0 0 {name=Minvp
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {amp swings to VDDA and VSS, so
both devices turn fully off and
no static current flows} 1360 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=Minvn
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {2:1 for mobility} 1400 -120 0 0 0.2 0.2 {}
T {power-down holds} 1400 -820 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -540 0 0 {name=Mholdamp
l=0.5u
w=0.38u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pdb low holds amp at VDDA, where both output
devices are off in power-down. Smallest size the
drawn row takes (0.3u fails M1.b), about 1.2 fF
of wiring on amp} 1400 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -190 0 0 {name=Mholdtail
l=0.5u
w=0.38u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -190 0 0 {name=l18 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 220 -250 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {as Mholdamp, on tail, so the
pair has no V_GS} 240 -115 0 0 0.2 0.2 {}
