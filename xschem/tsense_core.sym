v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 80 -220 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -220 {}
L 4 -100 -200 -80 -200 {}
L 4 -100 -160 -80 -160 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
L 4 -100 200 -80 200 {}
L 4 -100 240 -80 240 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
B 5 -102.5 -202.5 -97.5 -197.5 {name=VDDA dir=inout}
B 5 -102.5 -162.5 -97.5 -157.5 {name=VDDD dir=inout}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vpt dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vct dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=vref dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=rstb dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=swap dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=swapb dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=pdb dir=in}
B 5 -102.5 197.5 -97.5 202.5 {name=ibias1 dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=ibias2 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=out_pt dir=out}
B 5 97.5 17.5 102.5 22.5 {name=out_ct dir=out}
T {VDDA} -75 -207 0 0 0.2 0.2 {}
T {VDDD} -75 -167 0 0 0.2 0.2 {}
T {VSS} -75 -127 0 0 0.2 0.2 {}
T {vpt} -75 -87 0 0 0.2 0.2 {}
T {vct} -75 -47 0 0 0.2 0.2 {}
T {vref} -75 -7 0 0 0.2 0.2 {}
T {rstb} -75 33 0 0 0.2 0.2 {}
T {swap} -75 73 0 0 0.2 0.2 {}
T {swapb} -75 113 0 0 0.2 0.2 {}
T {pdb} -75 153 0 0 0.2 0.2 {}
T {ibias1} -75 193 0 0 0.2 0.2 {}
T {ibias2} -75 233 0 0 0.2 0.2 {}
T {out_pt} 75 -27 0 1 0.2 0.2 {}
T {out_ct} 75 13 0 1 0.2 0.2 {}
T {@symname} 0 -240 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 265 0 0 0.2 0.2 {hcenter=true}
