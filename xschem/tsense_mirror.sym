v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDDA dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ipt dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=ict dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=snk_pt dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=snk_ct dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=snk_ref dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=ref_pt dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=ref_ct dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=meas dir=in}
T {VDDA} -75 -127 0 0 0.2 0.2 {}
T {VSS} -75 -87 0 0 0.2 0.2 {}
T {ipt} -75 -47 0 0 0.2 0.2 {}
T {ict} -75 -7 0 0 0.2 0.2 {}
T {snk_pt} 75 -47 0 1 0.2 0.2 {}
T {snk_ct} 75 -7 0 1 0.2 0.2 {}
T {snk_ref} 75 33 0 1 0.2 0.2 {}
T {ref_pt} -75 73 0 0 0.2 0.2 {}
T {ref_ct} -75 113 0 0 0.2 0.2 {}
T {meas} -75 153 0 0 0.2 0.2 {}
T {@symname} 0 -160 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
