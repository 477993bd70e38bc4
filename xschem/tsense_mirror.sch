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
C {ipin.sym} 0 1110 0 0 {name=p8 lab=ref_pt}
C {ipin.sym} 400 1110 0 0 {name=p9 lab=ref_ct}
C {ipin.sym} 800 1110 0 0 {name=p10 lab=meas}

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
C {lab_pin.sym} 260 0 0 0 {name=l43 sig_type=std_logic lab=gref_pt}
N 300 30 300 60 {lab=pt_foot}
N 300 60 540 60 {lab=pt_foot}
C {lab_wire.sym} 500 60 0 0 {name=l44 sig_type=std_logic lab=pt_foot}
N 300 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on during ref_pt} 330 -80 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 740 0 0 0 {name=l55 sig_type=std_logic lab=gidle_pt}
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
C {lab_pin.sym} 1360 0 0 0 {name=l68 sig_type=std_logic lab=gref_ct}
N 1400 30 1400 60 {lab=ct_foot}
N 1400 60 1640 60 {lab=ct_foot}
C {lab_wire.sym} 1600 60 0 0 {name=l69 sig_type=std_logic lab=ct_foot}
N 1400 0 1470 0 {lab=VSS}
C {lab_pin.sym} 1470 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as Mpt_to_ref, on during ref_ct} 1430 -80 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1840 0 0 0 {name=l80 sig_type=std_logic lab=gidle_ct}
N 1880 30 1880 60 {lab=ct_foot}
N 1760 60 1880 60 {lab=ct_foot}
N 1880 0 1950 0 {lab=VSS}
C {lab_pin.sym} 1950 0 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {as Mpt_to_idle, its own idle line} 1910 -80 0 0 0.2 0.2 {}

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
T {a reference control a sink, so that in
a self-test one sink alone discharges
C_ref while the other idles} -340 840 0 0 0.2 0.2 {}
N 40 900 120 900 {lab=VDDA}
N 120 900 140 900 {lab=VDDA}
N 140 900 520 900 {lab=VDDA}
N 520 900 540 900 {lab=VDDA}
N 540 900 920 900 {lab=VDDA}
N 920 900 940 900 {lab=VDDA}
N 940 900 1320 900 {lab=VDDA}
N 1320 900 1340 900 {lab=VDDA}
N 1340 900 1760 900 {lab=VDDA}
N 1760 900 1780 900 {lab=VDDA}
N 1780 900 2020 900 {lab=VDDA}
N 2020 900 2040 900 {lab=VDDA}
N 2040 900 2460 900 {lab=VDDA}
N 2460 900 2480 900 {lab=VDDA}
C {lab_pin.sym} 40 900 0 0 {name=l298 sig_type=std_logic lab=VDDA}
N 40 1230 120 1230 {lab=VSS}
N 120 1230 140 1230 {lab=VSS}
N 140 1230 520 1230 {lab=VSS}
N 520 1230 540 1230 {lab=VSS}
N 540 1230 920 1230 {lab=VSS}
N 920 1230 940 1230 {lab=VSS}
N 940 1230 1320 1230 {lab=VSS}
N 1320 1230 1340 1230 {lab=VSS}
N 1340 1230 1560 1230 {lab=VSS}
N 1560 1230 1580 1230 {lab=VSS}
N 1580 1230 1760 1230 {lab=VSS}
N 1760 1230 1780 1230 {lab=VSS}
N 1780 1230 2020 1230 {lab=VSS}
N 2020 1230 2040 1230 {lab=VSS}
N 2040 1230 2260 1230 {lab=VSS}
N 2260 1230 2280 1230 {lab=VSS}
N 2280 1230 2460 1230 {lab=VSS}
N 2460 1230 2480 1230 {lab=VSS}
C {lab_pin.sym} 40 1230 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 960 0 0 {name=Mref_ptb_p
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
N 120 990 120 1110 {lab=ref_ptb}
N 120 1110 220 1110 {lab=ref_ptb}
C {lab_pin.sym} 220 1110 0 1 {name=l301 sig_type=std_logic lab=ref_ptb}
N 0 1110 60 1110 {lab=ref_pt}
N 80 960 60 960 {lab=ref_pt}
N 60 960 60 1110 {lab=ref_pt}
T {inverter, 2:1 for mobility} 60 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1170 0 0 {name=Mref_ptb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 120 1110 120 1140 {lab=ref_ptb}
N 60 1110 60 1170 {lab=ref_pt}
N 60 1170 80 1170 {lab=ref_pt}
N 120 1200 120 1230 {lab=VSS}
N 120 1170 140 1170 {lab=VSS}
N 140 1170 140 1230 {lab=VSS}
T {inverter} 60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 960 0 0 {name=Mref_ctb_p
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
N 520 990 520 1110 {lab=ref_ctb}
N 520 1110 620 1110 {lab=ref_ctb}
C {lab_pin.sym} 620 1110 0 1 {name=l302 sig_type=std_logic lab=ref_ctb}
N 400 1110 460 1110 {lab=ref_ct}
N 480 960 460 960 {lab=ref_ct}
N 460 960 460 1110 {lab=ref_ct}
T {as Mref_ptb_p} 460 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1170 0 0 {name=Mref_ctb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 1110 520 1140 {lab=ref_ctb}
N 460 1110 460 1170 {lab=ref_ct}
N 460 1170 480 1170 {lab=ref_ct}
N 520 1200 520 1230 {lab=VSS}
N 520 1170 540 1170 {lab=VSS}
N 540 1170 540 1230 {lab=VSS}
T {as Mref_ptb_n} 460 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 960 0 0 {name=Mmeasb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 930 920 900 {lab=VDDA}
N 920 960 940 960 {lab=VDDA}
N 940 960 940 900 {lab=VDDA}
N 920 990 920 1110 {lab=measb}
N 920 1110 1020 1110 {lab=measb}
C {lab_pin.sym} 1020 1110 0 1 {name=l303 sig_type=std_logic lab=measb}
N 800 1110 860 1110 {lab=meas}
N 880 960 860 960 {lab=meas}
N 860 960 860 1110 {lab=meas}
T {as Mref_ptb_p} 860 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1170 0 0 {name=Mmeasb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 1110 920 1140 {lab=measb}
N 860 1110 860 1170 {lab=meas}
N 860 1170 880 1170 {lab=meas}
N 920 1200 920 1230 {lab=VSS}
N 920 1170 940 1170 {lab=VSS}
N 940 1170 940 1230 {lab=VSS}
T {as Mref_ptb_n} 860 1245 0 0 0.2 0.2 {}

T {idle_pt is NOR of ref_pt and meas} 1260 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 960 0 0 {name=Midle_pt_pa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1320 930 1320 900 {lab=VDDA}
N 1320 960 1340 960 {lab=VDDA}
N 1340 960 1340 900 {lab=VDDA}
N 1280 960 1240 960 {lab=ref_pt}
C {lab_pin.sym} 1240 960 0 0 {name=l304 sig_type=std_logic lab=ref_pt}
N 1320 990 1320 1020 {lab=idle_pt_mid}
C {lab_wire.sym} 1320 1005 0 0 {name=l305 sig_type=std_logic lab=idle_pt_mid}
T {series pair, twice the inverter width} 1260 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1050 0 0 {name=Midle_pt_pb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1280 1050 1240 1050 {lab=meas}
C {lab_pin.sym} 1240 1050 0 0 {name=l306 sig_type=std_logic lab=meas}
N 1320 1050 1390 1050 {lab=VDDA}
C {lab_pin.sym} 1390 1050 0 1 {name=l307 sig_type=std_logic lab=VDDA}
N 1320 1080 1320 1110 {lab=idle_pt}
N 1320 1110 1560 1110 {lab=idle_pt}
T {series pair} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1170 0 0 {name=Midle_pt_na
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1320 1110 1320 1140 {lab=idle_pt}
N 1280 1170 1240 1170 {lab=ref_pt}
C {lab_pin.sym} 1240 1170 0 0 {name=l308 sig_type=std_logic lab=ref_pt}
N 1320 1200 1320 1230 {lab=VSS}
N 1320 1170 1340 1170 {lab=VSS}
N 1340 1170 1340 1230 {lab=VSS}
T {parallel pull-down} 1260 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 1170 0 0 {name=Midle_pt_nb
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1560 1110 1560 1140 {lab=idle_pt}
N 1520 1170 1480 1170 {lab=meas}
C {lab_pin.sym} 1480 1170 0 0 {name=l309 sig_type=std_logic lab=meas}
N 1560 1200 1560 1230 {lab=VSS}
N 1560 1170 1580 1170 {lab=VSS}
N 1580 1170 1580 1230 {lab=VSS}
T {parallel pull-down} 1480 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1740 960 0 0 {name=Midle_ptb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1560 1110 1700 1110 {lab=idle_pt}
C {lab_wire.sym} 1660 1110 0 0 {name=l310 sig_type=std_logic lab=idle_pt}
N 1720 960 1700 960 {lab=idle_pt}
N 1700 960 1700 1110 {lab=idle_pt}
N 1760 930 1760 900 {lab=VDDA}
N 1760 960 1780 960 {lab=VDDA}
N 1780 960 1780 900 {lab=VDDA}
N 1760 990 1760 1110 {lab=idle_ptb}
N 1760 1110 1860 1110 {lab=idle_ptb}
C {lab_pin.sym} 1860 1110 0 1 {name=l311 sig_type=std_logic lab=idle_ptb}
T {as Mref_ptb_p} 1700 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1740 1170 0 0 {name=Midle_ptb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1760 1110 1760 1140 {lab=idle_ptb}
N 1700 1110 1700 1170 {lab=idle_pt}
N 1700 1170 1720 1170 {lab=idle_pt}
N 1760 1200 1760 1230 {lab=VSS}
N 1760 1170 1780 1170 {lab=VSS}
N 1780 1170 1780 1230 {lab=VSS}
T {as Mref_ptb_n} 1700 1245 0 0 0.2 0.2 {}

T {idle_ct is NOR of ref_ct and meas} 1960 820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=Midle_ct_pa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2020 930 2020 900 {lab=VDDA}
N 2020 960 2040 960 {lab=VDDA}
N 2040 960 2040 900 {lab=VDDA}
N 1980 960 1940 960 {lab=ref_ct}
C {lab_pin.sym} 1940 960 0 0 {name=l312 sig_type=std_logic lab=ref_ct}
N 2020 990 2020 1020 {lab=idle_ct_mid}
C {lab_wire.sym} 2020 1005 0 0 {name=l313 sig_type=std_logic lab=idle_ct_mid}
T {as Midle_pt_pa} 1960 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1050 0 0 {name=Midle_ct_pb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1980 1050 1940 1050 {lab=meas}
C {lab_pin.sym} 1940 1050 0 0 {name=l314 sig_type=std_logic lab=meas}
N 2020 1050 2090 1050 {lab=VDDA}
C {lab_pin.sym} 2090 1050 0 1 {name=l315 sig_type=std_logic lab=VDDA}
N 2020 1080 2020 1110 {lab=idle_ct}
N 2020 1110 2260 1110 {lab=idle_ct}
T {as Midle_pt_pb} 2060 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1170 0 0 {name=Midle_ct_na
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2020 1110 2020 1140 {lab=idle_ct}
N 1980 1170 1940 1170 {lab=ref_ct}
C {lab_pin.sym} 1940 1170 0 0 {name=l316 sig_type=std_logic lab=ref_ct}
N 2020 1200 2020 1230 {lab=VSS}
N 2020 1170 2040 1170 {lab=VSS}
N 2040 1170 2040 1230 {lab=VSS}
T {as Midle_pt_na} 1960 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 1170 0 0 {name=Midle_ct_nb
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2260 1110 2260 1140 {lab=idle_ct}
N 2220 1170 2180 1170 {lab=meas}
C {lab_pin.sym} 2180 1170 0 0 {name=l317 sig_type=std_logic lab=meas}
N 2260 1200 2260 1230 {lab=VSS}
N 2260 1170 2280 1170 {lab=VSS}
N 2280 1170 2280 1230 {lab=VSS}
T {as Midle_pt_nb} 2180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 960 0 0 {name=Midle_ctb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2260 1110 2400 1110 {lab=idle_ct}
C {lab_wire.sym} 2360 1110 0 0 {name=l318 sig_type=std_logic lab=idle_ct}
N 2420 960 2400 960 {lab=idle_ct}
N 2400 960 2400 1110 {lab=idle_ct}
N 2460 930 2460 900 {lab=VDDA}
N 2460 960 2480 960 {lab=VDDA}
N 2480 960 2480 900 {lab=VDDA}
N 2460 990 2460 1110 {lab=idle_ctb}
N 2460 1110 2560 1110 {lab=idle_ctb}
C {lab_pin.sym} 2560 1110 0 1 {name=l319 sig_type=std_logic lab=idle_ctb}
T {as Mref_ptb_p} 2400 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2440 1170 0 0 {name=Midle_ctb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2460 1110 2460 1140 {lab=idle_ctb}
N 2400 1110 2400 1170 {lab=idle_ct}
N 2400 1170 2420 1170 {lab=idle_ct}
N 2460 1200 2460 1230 {lab=VSS}
N 2460 1170 2480 1170 {lab=VSS}
N 2480 1170 2480 1230 {lab=VSS}
T {as Mref_ptb_n} 2400 1245 0 0 0.2 0.2 {}

T {gate line drivers, vcas through a transmission gate or VSS through a pull-down} -340 1340 0 0 0.3 0.3 {}
T {each driver repeats the gref_pt driver with its own control and complement on the gates} -340 1365 0 0 0.2 0.2 {}
N 0 1660 500 1660 {lab=VSS}
N 500 1660 520 1660 {lab=VSS}
N 520 1660 1100 1660 {lab=VSS}
N 1100 1660 1120 1660 {lab=VSS}
N 1120 1660 1700 1660 {lab=VSS}
N 1700 1660 1720 1660 {lab=VSS}
N 1720 1660 2300 1660 {lab=VSS}
N 2300 1660 2320 1660 {lab=VSS}
N 2320 1660 2900 1660 {lab=VSS}
N 2900 1660 2920 1660 {lab=VSS}
C {lab_pin.sym} 0 1660 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1480 2 1 {name=Mref_pt_pass_n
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
C {lab_pin.sym} 60 1420 0 0 {name=l320 sig_type=std_logic lab=vcas}
N 80 1480 40 1480 {lab=ref_pt}
C {lab_pin.sym} 40 1480 0 0 {name=l321 sig_type=std_logic lab=ref_pt}
N 120 1480 190 1480 {lab=VSS}
C {lab_pin.sym} 190 1480 0 1 {name=l322 sig_type=std_logic lab=VSS}
N 120 1510 120 1540 {lab=gref_pt}
N 120 1540 400 1540 {lab=gref_pt}
T {minimal, the PMOS half passes vcas} 40 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 1480 0 0 {name=Mref_pt_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 400 1420 400 1450 {lab=vcas}
N 360 1480 340 1480 {lab=ref_ptb}
C {lab_pin.sym} 340 1480 0 0 {name=l323 sig_type=std_logic lab=ref_ptb}
N 400 1480 470 1480 {lab=VDDA}
C {lab_pin.sym} 470 1480 0 1 {name=l324 sig_type=std_logic lab=VDDA}
N 400 1510 400 1540 {lab=gref_pt}
N 400 1540 500 1540 {lab=gref_pt}
T {passes vcas with VSG about 1 V} 260 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 1600 0 0 {name=Mref_pt_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 500 1540 500 1570 {lab=gref_pt}
N 500 1540 580 1540 {lab=gref_pt}
C {lab_pin.sym} 580 1540 0 1 {name=l325 sig_type=std_logic lab=gref_pt}
N 460 1600 440 1600 {lab=ref_ptb}
C {lab_pin.sym} 440 1600 0 0 {name=l326 sig_type=std_logic lab=ref_ptb}
N 500 1630 500 1660 {lab=VSS}
N 500 1600 520 1600 {lab=VSS}
N 520 1600 520 1660 {lab=VSS}
T {pull-down, turns the cascodes off} 440 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1480 2 1 {name=Mref_ct_pass_n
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
C {lab_pin.sym} 660 1420 0 0 {name=l327 sig_type=std_logic lab=vcas}
N 680 1480 640 1480 {lab=ref_ct}
C {lab_pin.sym} 640 1480 0 0 {name=l328 sig_type=std_logic lab=ref_ct}
N 720 1480 790 1480 {lab=VSS}
C {lab_pin.sym} 790 1480 0 1 {name=l329 sig_type=std_logic lab=VSS}
N 720 1510 720 1540 {lab=gref_ct}
N 720 1540 1000 1540 {lab=gref_ct}
T {as Mref_pt_pass_n} 640 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 1480 0 0 {name=Mref_ct_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1000 1420 1000 1450 {lab=vcas}
N 960 1480 940 1480 {lab=ref_ctb}
C {lab_pin.sym} 940 1480 0 0 {name=l330 sig_type=std_logic lab=ref_ctb}
N 1000 1480 1070 1480 {lab=VDDA}
C {lab_pin.sym} 1070 1480 0 1 {name=l331 sig_type=std_logic lab=VDDA}
N 1000 1510 1000 1540 {lab=gref_ct}
N 1000 1540 1100 1540 {lab=gref_ct}
T {as Mref_pt_pass_p} 860 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1600 0 0 {name=Mref_ct_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1100 1540 1100 1570 {lab=gref_ct}
N 1100 1540 1180 1540 {lab=gref_ct}
C {lab_pin.sym} 1180 1540 0 1 {name=l332 sig_type=std_logic lab=gref_ct}
N 1060 1600 1040 1600 {lab=ref_ctb}
C {lab_pin.sym} 1040 1600 0 0 {name=l333 sig_type=std_logic lab=ref_ctb}
N 1100 1630 1100 1660 {lab=VSS}
N 1100 1600 1120 1600 {lab=VSS}
N 1120 1600 1120 1660 {lab=VSS}
T {as Mref_pt_off} 1040 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1480 2 1 {name=Mmeas_pass_n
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
C {lab_pin.sym} 1260 1420 0 0 {name=l334 sig_type=std_logic lab=vcas}
N 1280 1480 1240 1480 {lab=meas}
C {lab_pin.sym} 1240 1480 0 0 {name=l335 sig_type=std_logic lab=meas}
N 1320 1480 1390 1480 {lab=VSS}
C {lab_pin.sym} 1390 1480 0 1 {name=l336 sig_type=std_logic lab=VSS}
N 1320 1510 1320 1540 {lab=gmeas}
N 1320 1540 1600 1540 {lab=gmeas}
T {as Mref_pt_pass_n} 1240 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 1480 0 0 {name=Mmeas_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1600 1420 1600 1450 {lab=vcas}
N 1560 1480 1540 1480 {lab=measb}
C {lab_pin.sym} 1540 1480 0 0 {name=l337 sig_type=std_logic lab=measb}
N 1600 1480 1670 1480 {lab=VDDA}
C {lab_pin.sym} 1670 1480 0 1 {name=l338 sig_type=std_logic lab=VDDA}
N 1600 1510 1600 1540 {lab=gmeas}
N 1600 1540 1700 1540 {lab=gmeas}
T {as Mref_pt_pass_p} 1460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 1600 0 0 {name=Mmeas_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1700 1540 1700 1570 {lab=gmeas}
N 1700 1540 1780 1540 {lab=gmeas}
C {lab_pin.sym} 1780 1540 0 1 {name=l339 sig_type=std_logic lab=gmeas}
N 1660 1600 1640 1600 {lab=measb}
C {lab_pin.sym} 1640 1600 0 0 {name=l340 sig_type=std_logic lab=measb}
N 1700 1630 1700 1660 {lab=VSS}
N 1700 1600 1720 1600 {lab=VSS}
N 1720 1600 1720 1660 {lab=VSS}
T {as Mref_pt_off} 1640 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1480 2 1 {name=Midle_pt_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1860 1420 1920 1420 {lab=vcas}
N 1920 1420 2200 1420 {lab=vcas}
N 1920 1420 1920 1450 {lab=vcas}
C {lab_pin.sym} 1860 1420 0 0 {name=l341 sig_type=std_logic lab=vcas}
N 1880 1480 1840 1480 {lab=idle_pt}
C {lab_pin.sym} 1840 1480 0 0 {name=l342 sig_type=std_logic lab=idle_pt}
N 1920 1480 1990 1480 {lab=VSS}
C {lab_pin.sym} 1990 1480 0 1 {name=l343 sig_type=std_logic lab=VSS}
N 1920 1510 1920 1540 {lab=gidle_pt}
N 1920 1540 2200 1540 {lab=gidle_pt}
T {as Mref_pt_pass_n} 1840 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2180 1480 0 0 {name=Midle_pt_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2200 1420 2200 1450 {lab=vcas}
N 2160 1480 2140 1480 {lab=idle_ptb}
C {lab_pin.sym} 2140 1480 0 0 {name=l344 sig_type=std_logic lab=idle_ptb}
N 2200 1480 2270 1480 {lab=VDDA}
C {lab_pin.sym} 2270 1480 0 1 {name=l345 sig_type=std_logic lab=VDDA}
N 2200 1510 2200 1540 {lab=gidle_pt}
N 2200 1540 2300 1540 {lab=gidle_pt}
T {as Mref_pt_pass_p} 2060 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 1600 0 0 {name=Midle_pt_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2300 1540 2300 1570 {lab=gidle_pt}
N 2300 1540 2380 1540 {lab=gidle_pt}
C {lab_pin.sym} 2380 1540 0 1 {name=l346 sig_type=std_logic lab=gidle_pt}
N 2260 1600 2240 1600 {lab=idle_ptb}
C {lab_pin.sym} 2240 1600 0 0 {name=l347 sig_type=std_logic lab=idle_ptb}
N 2300 1630 2300 1660 {lab=VSS}
N 2300 1600 2320 1600 {lab=VSS}
N 2320 1600 2320 1660 {lab=VSS}
T {as Mref_pt_off} 2240 1675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1480 2 1 {name=Midle_ct_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2460 1420 2520 1420 {lab=vcas}
N 2520 1420 2800 1420 {lab=vcas}
N 2520 1420 2520 1450 {lab=vcas}
C {lab_pin.sym} 2460 1420 0 0 {name=l348 sig_type=std_logic lab=vcas}
N 2480 1480 2440 1480 {lab=idle_ct}
C {lab_pin.sym} 2440 1480 0 0 {name=l349 sig_type=std_logic lab=idle_ct}
N 2520 1480 2590 1480 {lab=VSS}
C {lab_pin.sym} 2590 1480 0 1 {name=l350 sig_type=std_logic lab=VSS}
N 2520 1510 2520 1540 {lab=gidle_ct}
N 2520 1540 2800 1540 {lab=gidle_ct}
T {as Mref_pt_pass_n} 2440 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 1480 0 0 {name=Midle_ct_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2800 1420 2800 1450 {lab=vcas}
N 2760 1480 2740 1480 {lab=idle_ctb}
C {lab_pin.sym} 2740 1480 0 0 {name=l351 sig_type=std_logic lab=idle_ctb}
N 2800 1480 2870 1480 {lab=VDDA}
C {lab_pin.sym} 2870 1480 0 1 {name=l352 sig_type=std_logic lab=VDDA}
N 2800 1510 2800 1540 {lab=gidle_ct}
N 2800 1540 2900 1540 {lab=gidle_ct}
T {as Mref_pt_pass_p} 2660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 1600 0 0 {name=Midle_ct_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 1540 2900 1570 {lab=gidle_ct}
N 2900 1540 2980 1540 {lab=gidle_ct}
C {lab_pin.sym} 2980 1540 0 1 {name=l353 sig_type=std_logic lab=gidle_ct}
N 2860 1600 2840 1600 {lab=idle_ctb}
C {lab_pin.sym} 2840 1600 0 0 {name=l354 sig_type=std_logic lab=idle_ctb}
N 2900 1630 2900 1660 {lab=VSS}
N 2900 1600 2920 1600 {lab=VSS}
N 2920 1600 2920 1660 {lab=VSS}
T {as Mref_pt_off} 2840 1675 0 0 0.2 0.2 {}
