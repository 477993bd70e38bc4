v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 100 40 80 40 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDDA dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=vref dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vpt dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=vct dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=rstb dir=in}
T {VDDA} -75 -47 0 0 0.2 0.2 {}
T {VSS} -75 -7 0 0 0.2 0.2 {}
T {vref} 75 -47 0 1 0.2 0.2 {}
T {vpt} 75 -7 0 1 0.2 0.2 {}
T {vct} 75 33 0 1 0.2 0.2 {}
T {rstb} -75 33 0 0 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
