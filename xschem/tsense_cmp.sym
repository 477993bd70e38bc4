v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -160 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 -100 180 -80 180 {}
L 4 100 0 80 0 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VDDA dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VDDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vref dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vin dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=swap dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=swapb dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=pdb dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=ibias dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {VDDA} -75 -147 0 0 0.2 0.2 {}
T {VDDD} -75 -107 0 0 0.2 0.2 {}
T {VSS} -75 -67 0 0 0.2 0.2 {}
T {vref} -75 -27 0 0 0.2 0.2 {}
T {vin} -75 13 0 0 0.2 0.2 {}
T {swap} -75 53 0 0 0.2 0.2 {}
T {swapb} -75 93 0 0 0.2 0.2 {}
T {pdb} -75 133 0 0 0.2 0.2 {}
T {ibias} -75 173 0 0 0.2 0.2 {}
T {out} 75 -7 0 1 0.2 0.2 {}
T {@symname} 0 -180 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
