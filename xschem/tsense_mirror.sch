v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=ipt}
C {ipin.sym} -400 -380 0 0 {name=p4 lab=ict}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=snk_pt}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=snk_ct}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=snk_ref}
C {ipin.sym} -400 -220 0 0 {name=p8 lab=ref}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=meas}
T {input stacks, low-voltage cascode over a diode-connected bottom} -20 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mpt_in_cas
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=ipt}
C {lab_pin.sym} -20 0 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 30 0 1 {name=l13 sig_type=std_logic lab=pt_in_foot}
C {lab_pin.sym} 20 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {cascode in weak inversion, same size as every sink cascode so that the bottoms see equal V_DS} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=Mpt_in
l=80u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=pt_in_foot}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {160 um2 in strong inversion (overdrive 0.23 V or more) so that matching does not track temperature, ipt 0.86 V at ss_cold in mirror_dc} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=Mct_in_cas
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 sig_type=std_logic lab=ict}
C {lab_pin.sym} 1180 0 0 0 {name=l24 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1220 30 0 1 {name=l25 sig_type=std_logic lab=ct_in_foot}
C {lab_pin.sym} 1220 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mct_in
l=80u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l29 sig_type=std_logic lab=ct_in_foot}
C {lab_pin.sym} 1780 0 0 0 {name=l30 sig_type=std_logic lab=ict}
C {lab_pin.sym} 1820 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as Mpt_in} 1860 40 0 0 0.2 0.2 {}
T {pt sink, steered by its cascodes} -20 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=Mpt_sink
l=80u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l36 sig_type=std_logic lab=pt_foot}
C {lab_pin.sym} -20 300 0 0 {name=l37 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 20 330 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {exact copy of Mpt_in, 1:1} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=Mpt_to_ref
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l42 sig_type=std_logic lab=snk_ref}
C {lab_pin.sym} 580 300 0 0 {name=l43 sig_type=std_logic lab=gref}
C {lab_pin.sym} 620 330 0 1 {name=l44 sig_type=std_logic lab=pt_foot}
C {lab_pin.sym} 620 300 0 1 {name=l45 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on during ref} 660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=Mpt_to_cap
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l48 sig_type=std_logic lab=snk_pt}
C {lab_pin.sym} 1180 300 0 0 {name=l49 sig_type=std_logic lab=gmeas}
C {lab_pin.sym} 1220 330 0 1 {name=l50 sig_type=std_logic lab=pt_foot}
C {lab_pin.sym} 1220 300 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on during meas} 1260 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 300 0 0 {name=Mpt_to_idle
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 270 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 300 0 0 {name=l55 sig_type=std_logic lab=gidle}
C {lab_pin.sym} 1820 330 0 1 {name=l56 sig_type=std_logic lab=pt_foot}
C {lab_pin.sym} 1820 300 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {as Mpt_in_cas, on between phases} 1860 340 0 0 0.2 0.2 {}
T {ct sink, steered by its cascodes} -20 490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=Mct_sink
l=80u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l61 sig_type=std_logic lab=ct_foot}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=ict}
C {lab_pin.sym} 20 630 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {exact copy of Mct_in, 1:1} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=Mct_to_ref
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 1 {name=l67 sig_type=std_logic lab=snk_ref}
C {lab_pin.sym} 580 600 0 0 {name=l68 sig_type=std_logic lab=gref}
C {lab_pin.sym} 620 630 0 1 {name=l69 sig_type=std_logic lab=ct_foot}
C {lab_pin.sym} 620 600 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {as Mpt_to_ref} 660 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=Mct_to_cap
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l73 sig_type=std_logic lab=snk_ct}
C {lab_pin.sym} 1180 600 0 0 {name=l74 sig_type=std_logic lab=gmeas}
C {lab_pin.sym} 1220 630 0 1 {name=l75 sig_type=std_logic lab=ct_foot}
C {lab_pin.sym} 1220 600 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as Mpt_to_cap} 1260 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=Mct_to_idle
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 1 {name=l79 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1780 600 0 0 {name=l80 sig_type=std_logic lab=gidle}
C {lab_pin.sym} 1820 630 0 1 {name=l81 sig_type=std_logic lab=ct_foot}
C {lab_pin.sym} 1820 600 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {as Mpt_to_idle} 1860 640 0 0 0.2 0.2 {}
T {cascode bias from a copy of ipt} -20 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=Mbias_copy
l=80u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 870 0 1 {name=l86 sig_type=std_logic lab=bias_pgate}
C {lab_pin.sym} -20 900 0 0 {name=l87 sig_type=std_logic lab=ipt}
C {lab_pin.sym} 20 930 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {half-width copy of Mpt_in, about 22 nA a branch, 0.045 uA for the cell at tt, 37 C in mirror_dc} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=Mbias_pdiode
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 930 0 1 {name=l92 sig_type=std_logic lab=bias_pgate}
C {lab_pin.sym} 580 900 0 0 {name=l93 sig_type=std_logic lab=bias_pgate}
C {lab_pin.sym} 620 870 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 620 900 0 1 {name=l95 sig_type=std_logic lab=VDDA}
T {long PMOS diode, 1:1 with Mbias_pmirror} 660 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=Mbias_pmirror
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 930 0 1 {name=l98 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1180 900 0 0 {name=l99 sig_type=std_logic lab=bias_pgate}
C {lab_pin.sym} 1220 870 0 1 {name=l100 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 900 0 1 {name=l101 sig_type=std_logic lab=VDDA}
T {feeds the vcas diode} 1260 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=Mbias_diode
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 870 0 1 {name=l104 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1780 900 0 0 {name=l105 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 930 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {W/L 1/267 at half current sets vcas 0.9 to 1.05 V, bottoms 86 mV or more past V_DSsat in mirror_dc} 1860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=Cvcas
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2400 870 0 1 {name=l110 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2400 930 0 1 {name=l111 sig_type=std_logic lab=VSS}
T {1 pF, a line switched onto vcas dips it 18 mV at most in mirror_steer} 2460 940 0 0 0.2 0.2 {}
T {steering decode on VDDA} -20 1090 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mrefb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1230 0 1 {name=l115 sig_type=std_logic lab=refb}
C {lab_pin.sym} -20 1200 0 0 {name=l116 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1170 0 1 {name=l117 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1200 0 1 {name=l118 sig_type=std_logic lab=VDDA}
T {inverter, 2:1 for mobility} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=Mrefb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 1 {name=l121 sig_type=std_logic lab=refb}
C {lab_pin.sym} 580 1200 0 0 {name=l122 sig_type=std_logic lab=ref}
C {lab_pin.sym} 620 1230 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {inverter} 660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=Mmeasb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1230 0 1 {name=l127 sig_type=std_logic lab=measb}
C {lab_pin.sym} 1180 1200 0 0 {name=l128 sig_type=std_logic lab=meas}
C {lab_pin.sym} 1220 1170 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1220 1200 0 1 {name=l130 sig_type=std_logic lab=VDDA}
T {as Mrefb_p} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1200 0 0 {name=Mmeasb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1170 0 1 {name=l133 sig_type=std_logic lab=measb}
C {lab_pin.sym} 1780 1200 0 0 {name=l134 sig_type=std_logic lab=meas}
C {lab_pin.sym} 1820 1230 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {as Mrefb_n} 1860 1240 0 0 0.2 0.2 {}
T {idle is NOR of ref and meas} -20 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Midle_pa
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 1 {name=l140 sig_type=std_logic lab=idle_mid}
C {lab_pin.sym} -20 1500 0 0 {name=l141 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1470 0 1 {name=l142 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 1500 0 1 {name=l143 sig_type=std_logic lab=VDDA}
T {series pair, twice the inverter width} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=Midle_pb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1530 0 1 {name=l146 sig_type=std_logic lab=idle}
C {lab_pin.sym} 580 1500 0 0 {name=l147 sig_type=std_logic lab=meas}
C {lab_pin.sym} 620 1470 0 1 {name=l148 sig_type=std_logic lab=idle_mid}
C {lab_pin.sym} 620 1500 0 1 {name=l149 sig_type=std_logic lab=VDDA}
T {series pair} 660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=Midle_na
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1470 0 1 {name=l152 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1180 1500 0 0 {name=l153 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1220 1530 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1500 0 1 {name=l155 sig_type=std_logic lab=VSS}
T {parallel pull-down} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1500 0 0 {name=Midle_nb
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1470 0 1 {name=l158 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1780 1500 0 0 {name=l159 sig_type=std_logic lab=meas}
C {lab_pin.sym} 1820 1530 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1500 0 1 {name=l161 sig_type=std_logic lab=VSS}
T {parallel pull-down} 1860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=Midleb_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1530 0 1 {name=l164 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 2380 1500 0 0 {name=l165 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2420 1470 0 1 {name=l166 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 2420 1500 0 1 {name=l167 sig_type=std_logic lab=VDDA}
T {as Mrefb_p} 2460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1500 0 0 {name=Midleb_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1470 0 1 {name=l170 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 2980 1500 0 0 {name=l171 sig_type=std_logic lab=idle}
C {lab_pin.sym} 3020 1530 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1500 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {as Mrefb_n} 3060 1540 0 0 0.2 0.2 {}
T {gate line drivers, vcas through a transmission gate or VSS through a pull-down} -20 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mref_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1770 0 1 {name=l177 sig_type=std_logic lab=gref}
C {lab_pin.sym} -20 1800 0 0 {name=l178 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 1830 0 1 {name=l179 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 1800 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {minimal, the PMOS half passes vcas} 60 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=Mref_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1830 0 1 {name=l183 sig_type=std_logic lab=gref}
C {lab_pin.sym} 580 1800 0 0 {name=l184 sig_type=std_logic lab=refb}
C {lab_pin.sym} 620 1770 0 1 {name=l185 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 1800 0 1 {name=l186 sig_type=std_logic lab=VDDA}
T {passes vcas with VSG about 1 V} 660 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=Mref_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1770 0 1 {name=l189 sig_type=std_logic lab=gref}
C {lab_pin.sym} 1180 1800 0 0 {name=l190 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1220 1830 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {pull-down, turns the cascodes off} 1260 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1800 0 0 {name=Mmeas_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1770 0 1 {name=l195 sig_type=std_logic lab=gmeas}
C {lab_pin.sym} 1780 1800 0 0 {name=l196 sig_type=std_logic lab=meas}
C {lab_pin.sym} 1820 1830 0 1 {name=l197 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1820 1800 0 1 {name=l198 sig_type=std_logic lab=VSS}
T {as Mref_pass_n} 1860 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1800 0 0 {name=Mmeas_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1830 0 1 {name=l201 sig_type=std_logic lab=gmeas}
C {lab_pin.sym} 2380 1800 0 0 {name=l202 sig_type=std_logic lab=measb}
C {lab_pin.sym} 2420 1770 0 1 {name=l203 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2420 1800 0 1 {name=l204 sig_type=std_logic lab=VDDA}
T {as Mref_pass_p} 2460 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1800 0 0 {name=Mmeas_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1770 0 1 {name=l207 sig_type=std_logic lab=gmeas}
C {lab_pin.sym} 2980 1800 0 0 {name=l208 sig_type=std_logic lab=measb}
C {lab_pin.sym} 3020 1830 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 1800 0 1 {name=l210 sig_type=std_logic lab=VSS}
T {as Mref_off} 3060 1840 0 0 0.2 0.2 {}
T {} -20 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=Midle_pass_n
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2070 0 1 {name=l214 sig_type=std_logic lab=gidle}
C {lab_pin.sym} -20 2100 0 0 {name=l215 sig_type=std_logic lab=idle}
C {lab_pin.sym} 20 2130 0 1 {name=l216 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 2100 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {as Mref_pass_n} 60 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2100 0 0 {name=Midle_pass_p
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 2130 0 1 {name=l220 sig_type=std_logic lab=gidle}
C {lab_pin.sym} 580 2100 0 0 {name=l221 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 620 2070 0 1 {name=l222 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 620 2100 0 1 {name=l223 sig_type=std_logic lab=VDDA}
T {as Mref_pass_p} 660 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=Midle_off
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 2070 0 1 {name=l226 sig_type=std_logic lab=gidle}
C {lab_pin.sym} 1180 2100 0 0 {name=l227 sig_type=std_logic lab=idleb}
C {lab_pin.sym} 1220 2130 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2100 0 1 {name=l229 sig_type=std_logic lab=VSS}
T {as Mref_off} 1260 2140 0 0 0.2 0.2 {}
T {NMOS half of the current chain, sinks steered by their own cascodes} -400 -700 0 0 0.3 0.3 {}
