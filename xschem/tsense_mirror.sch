v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {NMOS half of the current chain,
sinks steered by their own cascodes} -340 -180 0 0 0.3 0.3 {}
C {iopin.sym} 140 400 2 0 {name=p1 lab=VDDA}
C {iopin.sym} -60 200 2 0 {name=p2 lab=VSS}
C {ipin.sym} 20 -100 1 0 {name=p3 lab=ipt}
C {ipin.sym} 1120 -100 1 0 {name=p4 lab=ict}
C {iopin.sym} 540 -100 3 0 {name=p5 lab=snk_pt}
C {iopin.sym} 1640 -100 3 0 {name=p6 lab=snk_ct}
C {iopin.sym} 300 -100 3 0 {name=p7 lab=snk_ref}
C {ipin.sym} 0 1110 0 0 {name=p8 lab=ref}
C {ipin.sym} 400 1110 0 0 {name=p9 lab=meas}

T {input stacks, low-voltage cascode
over a diode-connected bottom} -340 -125 0 0 0.3 0.3 {}
N -60 200 0 200 {lab=VSS}
N 0 200 20 200 {lab=VSS}
N 20 200 660 200 {lab=VSS}
N 660 200 700 200 {lab=VSS}
N 700 200 1100 200 {lab=VSS}
N 1100 200 1120 200 {lab=VSS}
N 1120 200 1760 200 {lab=VSS}
N 1760 200 1800 200 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mpt_in_cas
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -100 20 -60 {lab=ipt}
N 20 -60 20 -30 {lab=ipt}
N 20 -60 170 -60 {lab=ipt}
N 170 -60 170 120 {lab=ipt}
N -20 0 -60 0 {lab=vcas}
C {lab_pin.sym} -60 0 0 0 {name=l12 sig_type=std_logic lab=vcas}
N 20 0 90 0 {lab=VSS}
C {lab_pin.sym} 90 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 20 30 20 90 {lab=pt_in_foot}
C {lab_wire.sym} 20 60 0 0 {name=l13 sig_type=std_logic lab=pt_in_foot}
T {cascode in weak inversion, same size
as every sink cascode so that the
bottoms see equal V_DS} -340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 120 0 1 {name=Mpt_in
l=80u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 120 170 120 {lab=ipt}
N 20 150 20 200 {lab=VSS}
N 20 120 0 120 {lab=VSS}
N 0 120 0 200 {lab=VSS}
T {160 um2 in strong inversion (overdrive
0.23 V or more) so that matching does
not track temperature, ipt 0.86 V at
ss_cold in mirror_dc} -340 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=Mct_in_cas
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 -100 1120 -60 {lab=ict}
N 1120 -60 1120 -30 {lab=ict}
N 1120 -60 1270 -60 {lab=ict}
N 1270 -60 1270 120 {lab=ict}
N 1080 0 1040 0 {lab=vcas}
C {lab_pin.sym} 1040 0 0 0 {name=l24 sig_type=std_logic lab=vcas}
N 1120 0 1190 0 {lab=VSS}
C {lab_pin.sym} 1190 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 1120 30 1120 90 {lab=ct_in_foot}
C {lab_wire.sym} 1120 60 0 0 {name=l25 sig_type=std_logic lab=ct_in_foot}
T {as Mpt_in_cas} 1130 -52 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 120 0 1 {name=Mct_in
l=80u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1160 120 1270 120 {lab=ict}
N 1120 150 1120 200 {lab=VSS}
N 1120 120 1100 120 {lab=VSS}
N 1100 120 1100 200 {lab=VSS}
T {as Mpt_in} 1130 160 0 0 0.2 0.2 {}

T {pt sink, steered by its cascodes} 300 215 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 120 0 0 {name=Mpt_sink
l=97.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 170 120 620 120 {lab=ipt}
N 660 90 660 60 {lab=pt_foot}
N 660 150 660 200 {lab=VSS}
N 660 120 700 120 {lab=VSS}
N 700 120 700 200 {lab=VSS}
T {longer than Mpt_in, so it copies 0.82 of it
at the same V_GS and overdrive; the ratio
sets the V_REF drop (vref bench)} 760 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=Mpt_to_ref
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 300 -30 300 -100 {lab=snk_ref}
C {lab_pin.sym} 260 0 0 0 {name=l43 sig_type=std_logic lab=gref}
N 300 30 300 60 {lab=pt_foot}
N 300 60 540 60 {lab=pt_foot}
C {lab_wire.sym} 500 60 0 0 {name=l44 sig_type=std_logic lab=pt_foot}
N 300 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on during ref} 330 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=Mpt_to_cap
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -30 540 -100 {lab=snk_pt}
C {lab_pin.sym} 500 0 0 0 {name=l49 sig_type=std_logic lab=gmeas}
N 540 30 540 60 {lab=pt_foot}
N 540 60 660 60 {lab=pt_foot}
N 540 0 610 0 {lab=VSS}
C {lab_pin.sym} 610 0 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on during meas} 570 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 0 0 0 {name=Mpt_to_idle
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 780 -30 780 -100 {lab=VDDA}
C {lab_pin.sym} 780 -100 1 0 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 740 0 0 0 {name=l55 sig_type=std_logic lab=gidle}
N 780 30 780 60 {lab=pt_foot}
N 660 60 780 60 {lab=pt_foot}
N 780 0 850 0 {lab=VSS}
C {lab_pin.sym} 850 0 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on between phases} 810 -80 0 0 0.2 0.2 {}

T {ct sink, steered by its cascodes} 1400 215 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 120 0 0 {name=Mct_sink
l=97.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1270 120 1720 120 {lab=ict}
N 1760 90 1760 60 {lab=ct_foot}
N 1760 150 1760 200 {lab=VSS}
N 1760 120 1800 120 {lab=VSS}
N 1800 120 1800 200 {lab=VSS}
T {as Mpt_sink, equal to it so
that x = I_ct/I_pt is kept} 1860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=Mct_to_ref
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1400 -30 1400 -100 {lab=snk_ref}
C {lab_pin.sym} 1400 -100 1 0 {name=l67 sig_type=std_logic lab=snk_ref}
C {lab_pin.sym} 1360 0 0 0 {name=l68 sig_type=std_logic lab=gref}
N 1400 30 1400 60 {lab=ct_foot}
N 1400 60 1640 60 {lab=ct_foot}
C {lab_wire.sym} 1600 60 0 0 {name=l69 sig_type=std_logic lab=ct_foot}
N 1400 0 1470 0 {lab=VSS}
C {lab_pin.sym} 1470 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as Mpt_to_ref} 1430 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 0 0 0 {name=Mct_to_cap
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1640 -30 1640 -100 {lab=snk_ct}
C {lab_pin.sym} 1600 0 0 0 {name=l74 sig_type=std_logic lab=gmeas}
N 1640 30 1640 60 {lab=ct_foot}
N 1640 60 1760 60 {lab=ct_foot}
N 1640 0 1710 0 {lab=VSS}
C {lab_pin.sym} 1710 0 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as Mpt_to_cap} 1670 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 0 0 0 {name=Mct_to_idle
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1880 -30 1880 -100 {lab=VDDA}
C {lab_pin.sym} 1880 -100 1 0 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1840 0 0 0 {name=l80 sig_type=std_logic lab=gidle}
N 1880 30 1880 60 {lab=ct_foot}
N 1760 60 1880 60 {lab=ct_foot}
N 1880 0 1950 0 {lab=VSS}
C {lab_pin.sym} 1950 0 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {as Mpt_to_idle} 1910 -80 0 0 0.2 0.2 {}

T {cascode bias from a copy of ipt} -340 330 0 0 0.3 0.3 {}
N 140 400 200 400 {lab=VDDA}
N 200 400 220 400 {lab=VDDA}
N 220 400 460 400 {lab=VDDA}
N 460 400 480 400 {lab=VDDA}
N 140 680 220 680 {lab=VSS}
N 220 680 240 680 {lab=VSS}
N 240 680 460 680 {lab=VSS}
N 460 680 480 680 {lab=VSS}
C {lab_pin.sym} 140 680 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=Mbias_copy
l=80u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 180 600 140 600 {lab=ipt}
C {lab_pin.sym} 140 600 0 0 {name=l87 sig_type=std_logic lab=ipt}
N 220 540 220 570 {lab=bias_pgate}
N 220 630 220 680 {lab=VSS}
N 220 600 240 600 {lab=VSS}
N 240 600 240 680 {lab=VSS}
T {half-width copy of Mpt_in, about 22 nA a
branch, 0.045 uA for the cell at tt, 37 C
in mirror_dc} -190 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 480 0 1 {name=Mbias_pdiode
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 450 220 400 {lab=VDDA}
N 220 480 200 480 {lab=VDDA}
N 200 480 200 400 {lab=VDDA}
N 220 510 220 540 {lab=bias_pgate}
N 260 480 340 480 {lab=bias_pgate}
N 340 480 340 540 {lab=bias_pgate}
N 340 540 220 540 {lab=bias_pgate}
T {long PMOS diode, 1:1 with Mbias_pmirror} -150 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 480 0 0 {name=Mbias_pmirror
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 340 480 420 480 {lab=bias_pgate}
C {lab_wire.sym} 400 480 0 0 {name=l99 sig_type=std_logic lab=bias_pgate}
N 460 450 460 400 {lab=VDDA}
N 460 480 480 480 {lab=VDDA}
N 480 480 480 400 {lab=VDDA}
N 460 510 460 520 {lab=vcas}
T {feeds the vcas diode} 490 415 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 600 0 0 {name=Mbias_diode
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 460 520 460 550 {lab=vcas}
N 460 550 460 570 {lab=vcas}
N 420 600 400 600 {lab=vcas}
N 400 600 400 550 {lab=vcas}
N 400 550 460 550 {lab=vcas}
N 460 630 460 680 {lab=VSS}
N 460 600 480 600 {lab=VSS}
N 480 600 480 680 {lab=VSS}
T {W/L 1/267 at half current sets vcas 0.9 to
1.05 V, bottoms 86 mV or more past V_DSsat
in mirror_dc} 780 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 560 0 0 {name=Cvcas
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
N 460 520 640 520 {lab=vcas}
N 640 520 640 530 {lab=vcas}
N 640 520 720 520 {lab=vcas}
C {lab_pin.sym} 720 520 0 1 {name=l110 sig_type=std_logic lab=vcas}
N 640 590 640 620 {lab=VDDA}
N 640 620 700 620 {lab=VDDA}
C {lab_pin.sym} 700 620 0 1 {name=l111 sig_type=std_logic lab=VDDA}
T {1 pF against VDDA, so the supply ramp lifts vcas and its
diode pulls it down to its level within a few us. To VSS it
waited for 22 nA to charge it and held the input nodes near
VDDA until about 50 us at ss_cold, 0 C. Sized for the dip
when a line is switched onto vcas (mirror_steer)} 800 420 0 0 0.2 0.2 {}

T {steering decode on VDDA} -340 800 0 0 0.3 0.3 {}
N 40 900 120 900 {lab=VDDA}
N 120 900 140 900 {lab=VDDA}
N 140 900 520 900 {lab=VDDA}
N 520 900 540 900 {lab=VDDA}
N 540 900 920 900 {lab=VDDA}
N 920 900 940 900 {lab=VDDA}
N 940 900 1360 900 {lab=VDDA}
N 1360 900 1380 900 {lab=VDDA}
C {lab_pin.sym} 40 900 0 0 {name=l117 sig_type=std_logic lab=VDDA}
N 40 1230 120 1230 {lab=VSS}
N 120 1230 140 1230 {lab=VSS}
N 140 1230 520 1230 {lab=VSS}
N 520 1230 540 1230 {lab=VSS}
N 540 1230 920 1230 {lab=VSS}
N 920 1230 940 1230 {lab=VSS}
N 940 1230 1160 1230 {lab=VSS}
N 1160 1230 1180 1230 {lab=VSS}
N 1180 1230 1360 1230 {lab=VSS}
N 1360 1230 1380 1230 {lab=VSS}
C {lab_pin.sym} 40 1230 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 960 0 0 {name=Mrefb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 120 930 120 900 {lab=VDDA}
N 120 960 140 960 {lab=VDDA}
N 140 960 140 900 {lab=VDDA}
N 120 990 120 1110 {lab=refb}
N 120 1110 220 1110 {lab=refb}
C {lab_pin.sym} 220 1110 0 1 {name=l115 sig_type=std_logic lab=refb}
N 0 1110 60 1110 {lab=ref}
N 80 960 60 960 {lab=ref}
N 60 960 60 1110 {lab=ref}
T {inverter, 2:1 for mobility} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1170 0 0 {name=Mrefb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 120 1110 120 1140 {lab=refb}
N 60 1110 60 1170 {lab=ref}
N 60 1170 80 1170 {lab=ref}
N 120 1200 120 1230 {lab=VSS}
N 120 1170 140 1170 {lab=VSS}
N 140 1170 140 1230 {lab=VSS}
T {inverter} 60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 960 0 0 {name=Mmeasb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 930 520 900 {lab=VDDA}
N 520 960 540 960 {lab=VDDA}
N 540 960 540 900 {lab=VDDA}
N 520 990 520 1110 {lab=measb}
N 520 1110 620 1110 {lab=measb}
C {lab_pin.sym} 620 1110 0 1 {name=l127 sig_type=std_logic lab=measb}
N 400 1110 460 1110 {lab=meas}
N 480 960 460 960 {lab=meas}
N 460 960 460 1110 {lab=meas}
T {as Mrefb_p} 460 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1170 0 0 {name=Mmeasb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 1110 520 1140 {lab=measb}
N 460 1110 460 1170 {lab=meas}
N 460 1170 480 1170 {lab=meas}
N 520 1200 520 1230 {lab=VSS}
N 520 1170 540 1170 {lab=VSS}
N 540 1170 540 1230 {lab=VSS}
T {as Mrefb_n} 460 1245 0 0 0.2 0.2 {}

T {idle is NOR of ref and meas} 860 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 960 0 0 {name=Midle_pa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 930 920 900 {lab=VDDA}
N 920 960 940 960 {lab=VDDA}
N 940 960 940 900 {lab=VDDA}
N 880 960 840 960 {lab=ref}
C {lab_pin.sym} 840 960 0 0 {name=l141 sig_type=std_logic lab=ref}
N 920 990 920 1020 {lab=idle_mid}
C {lab_wire.sym} 920 1005 0 0 {name=l140 sig_type=std_logic lab=idle_mid}
T {series pair, twice the inverter width} 860 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1050 0 0 {name=Midle_pb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 880 1050 840 1050 {lab=meas}
C {lab_pin.sym} 840 1050 0 0 {name=l147 sig_type=std_logic lab=meas}
N 920 1050 990 1050 {lab=VDDA}
C {lab_pin.sym} 990 1050 0 1 {name=l149 sig_type=std_logic lab=VDDA}
N 920 1080 920 1110 {lab=idle}
N 920 1110 1160 1110 {lab=idle}
T {series pair} 960 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1170 0 0 {name=Midle_na
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 1110 920 1140 {lab=idle}
N 880 1170 840 1170 {lab=ref}
C {lab_pin.sym} 840 1170 0 0 {name=l153 sig_type=std_logic lab=ref}
N 920 1200 920 1230 {lab=VSS}
N 920 1170 940 1170 {lab=VSS}
N 940 1170 940 1230 {lab=VSS}
T {parallel pull-down} 860 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1170 0 0 {name=Midle_nb
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1160 1110 1160 1140 {lab=idle}
N 1120 1170 1080 1170 {lab=meas}
C {lab_pin.sym} 1080 1170 0 0 {name=l159 sig_type=std_logic lab=meas}
N 1160 1200 1160 1230 {lab=VSS}
N 1160 1170 1180 1170 {lab=VSS}
N 1180 1170 1180 1230 {lab=VSS}
T {parallel pull-down} 1080 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 960 0 0 {name=Midleb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1160 1110 1300 1110 {lab=idle}
C {lab_wire.sym} 1260 1110 0 0 {name=l165 sig_type=std_logic lab=idle}
N 1320 960 1300 960 {lab=idle}
N 1300 960 1300 1110 {lab=idle}
N 1360 930 1360 900 {lab=VDDA}
N 1360 960 1380 960 {lab=VDDA}
N 1380 960 1380 900 {lab=VDDA}
N 1360 990 1360 1110 {lab=idleb}
N 1360 1110 1460 1110 {lab=idleb}
C {lab_pin.sym} 1460 1110 0 1 {name=l164 sig_type=std_logic lab=idleb}
T {as Mrefb_p} 1300 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1340 1170 0 0 {name=Midleb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1360 1110 1360 1140 {lab=idleb}
N 1300 1110 1300 1170 {lab=idle}
N 1300 1170 1320 1170 {lab=idle}
N 1360 1200 1360 1230 {lab=VSS}
N 1360 1170 1380 1170 {lab=VSS}
N 1380 1170 1380 1230 {lab=VSS}
T {as Mrefb_n} 1300 1245 0 0 0.2 0.2 {}

T {gate line drivers, vcas through a transmission gate or VSS through a pull-down} -340 1340 0 0 0.3 0.3 {}
T {gmeas and gidle drivers repeat the gref driver, with meas and measb or idle and idleb on the gates} -340 1365 0 0 0.2 0.2 {}
N 0 1660 500 1660 {lab=VSS}
N 500 1660 520 1660 {lab=VSS}
N 520 1660 1100 1660 {lab=VSS}
N 1100 1660 1120 1660 {lab=VSS}
N 1120 1660 1700 1660 {lab=VSS}
N 1700 1660 1720 1660 {lab=VSS}
C {lab_pin.sym} 0 1660 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1480 2 1 {name=Mref_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 60 1420 120 1420 {lab=vcas}
N 120 1420 400 1420 {lab=vcas}
N 120 1420 120 1450 {lab=vcas}
C {lab_pin.sym} 60 1420 0 0 {name=l177 sig_type=std_logic lab=vcas}
N 80 1480 40 1480 {lab=ref}
C {lab_pin.sym} 40 1480 0 0 {name=l178 sig_type=std_logic lab=ref}
N 120 1480 190 1480 {lab=VSS}
C {lab_pin.sym} 190 1480 0 1 {name=l180 sig_type=std_logic lab=VSS}
N 120 1510 120 1540 {lab=gref}
N 120 1540 400 1540 {lab=gref}
T {minimal, the PMOS half passes vcas} 40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1480 0 0 {name=Mref_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 400 1420 400 1450 {lab=vcas}
N 360 1480 340 1480 {lab=refb}
C {lab_pin.sym} 340 1480 0 0 {name=l184 sig_type=std_logic lab=refb}
N 400 1480 470 1480 {lab=VDDA}
C {lab_pin.sym} 470 1480 0 1 {name=l186 sig_type=std_logic lab=VDDA}
N 400 1510 400 1540 {lab=gref}
N 400 1540 500 1540 {lab=gref}
T {passes vcas with VSG about 1 V} 260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1600 0 0 {name=Mref_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 1540 500 1570 {lab=gref}
N 500 1540 580 1540 {lab=gref}
C {lab_pin.sym} 580 1540 0 1 {name=l189 sig_type=std_logic lab=gref}
N 460 1600 440 1600 {lab=refb}
C {lab_pin.sym} 440 1600 0 0 {name=l190 sig_type=std_logic lab=refb}
N 500 1630 500 1660 {lab=VSS}
N 500 1600 520 1600 {lab=VSS}
N 520 1600 520 1660 {lab=VSS}
T {pull-down, turns the cascodes off} 440 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1480 2 1 {name=Mmeas_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 660 1420 720 1420 {lab=vcas}
N 720 1420 1000 1420 {lab=vcas}
N 720 1420 720 1450 {lab=vcas}
C {lab_pin.sym} 660 1420 0 0 {name=l197 sig_type=std_logic lab=vcas}
N 680 1480 640 1480 {lab=meas}
C {lab_pin.sym} 640 1480 0 0 {name=l196 sig_type=std_logic lab=meas}
N 720 1480 790 1480 {lab=VSS}
C {lab_pin.sym} 790 1480 0 1 {name=l198 sig_type=std_logic lab=VSS}
N 720 1510 720 1540 {lab=gmeas}
N 720 1540 1000 1540 {lab=gmeas}
T {as Mref_pass_n} 640 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1480 0 0 {name=Mmeas_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1000 1420 1000 1450 {lab=vcas}
N 960 1480 940 1480 {lab=measb}
C {lab_pin.sym} 940 1480 0 0 {name=l202 sig_type=std_logic lab=measb}
N 1000 1480 1070 1480 {lab=VDDA}
C {lab_pin.sym} 1070 1480 0 1 {name=l204 sig_type=std_logic lab=VDDA}
N 1000 1510 1000 1540 {lab=gmeas}
N 1000 1540 1100 1540 {lab=gmeas}
T {as Mref_pass_p} 860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1600 0 0 {name=Mmeas_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1100 1540 1100 1570 {lab=gmeas}
N 1100 1540 1180 1540 {lab=gmeas}
C {lab_pin.sym} 1180 1540 0 1 {name=l207 sig_type=std_logic lab=gmeas}
N 1060 1600 1040 1600 {lab=measb}
C {lab_pin.sym} 1040 1600 0 0 {name=l208 sig_type=std_logic lab=measb}
N 1100 1630 1100 1660 {lab=VSS}
N 1100 1600 1120 1600 {lab=VSS}
N 1120 1600 1120 1660 {lab=VSS}
T {as Mref_off} 1040 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1480 2 1 {name=Midle_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 1420 1320 1420 {lab=vcas}
N 1320 1420 1600 1420 {lab=vcas}
N 1320 1420 1320 1450 {lab=vcas}
C {lab_pin.sym} 1260 1420 0 0 {name=l216 sig_type=std_logic lab=vcas}
N 1280 1480 1240 1480 {lab=idle}
C {lab_pin.sym} 1240 1480 0 0 {name=l215 sig_type=std_logic lab=idle}
N 1320 1480 1390 1480 {lab=VSS}
C {lab_pin.sym} 1390 1480 0 1 {name=l217 sig_type=std_logic lab=VSS}
N 1320 1510 1320 1540 {lab=gidle}
N 1320 1540 1600 1540 {lab=gidle}
T {as Mref_pass_n} 1240 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 1480 0 0 {name=Midle_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1600 1420 1600 1450 {lab=vcas}
N 1560 1480 1540 1480 {lab=idleb}
C {lab_pin.sym} 1540 1480 0 0 {name=l221 sig_type=std_logic lab=idleb}
N 1600 1480 1670 1480 {lab=VDDA}
C {lab_pin.sym} 1670 1480 0 1 {name=l223 sig_type=std_logic lab=VDDA}
N 1600 1510 1600 1540 {lab=gidle}
N 1600 1540 1700 1540 {lab=gidle}
T {as Mref_pass_p} 1460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=Midle_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 1540 1700 1570 {lab=gidle}
N 1700 1540 1780 1540 {lab=gidle}
C {lab_pin.sym} 1780 1540 0 1 {name=l226 sig_type=std_logic lab=gidle}
N 1660 1600 1640 1600 {lab=idleb}
C {lab_pin.sym} 1640 1600 0 0 {name=l227 sig_type=std_logic lab=idleb}
N 1700 1630 1700 1660 {lab=VSS}
N 1700 1600 1720 1600 {lab=VSS}
N 1720 1600 1720 1660 {lab=VSS}
T {as Mref_off} 1640 1675 0 0 0.2 0.2 {}
