v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
L 4 -100 -20 -80 -20 {}
T {VDD} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VSS dir=inout}
L 4 -100 0 -80 0 {}
T {VSS} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=XIN dir=inout}
L 4 -100 20 -80 20 {}
T {XIN} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=XOUT dir=inout}
L 4 80 -20 100 -20 {}
T {XOUT} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=in}
L 4 80 0 100 0 {}
T {vbp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=en_i dir=in}
L 4 80 20 100 20 {}
T {en_i} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 45 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}
