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
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDDA dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=pdb dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=ipt dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=ict dir=out}
B 5 97.5 17.5 102.5 22.5 {name=icmp1 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=icmp2 dir=out}
T {VDDA} -75 -27 0 0 0.2 0.2 {}
T {VSS} -75 13 0 0 0.2 0.2 {}
T {pd} -75 33 0 0 0.2 0.2 {}
T {pdb} -75 53 0 0 0.2 0.2 {}
T {ipt} 75 -67 0 1 0.2 0.2 {}
T {ict} 75 -27 0 1 0.2 0.2 {}
T {icmp1} 75 13 0 1 0.2 0.2 {}
T {icmp2} 75 53 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
