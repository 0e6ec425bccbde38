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
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VDD dir=inout}
L 4 -100 -30 -80 -30 {}
T {VDD} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=XIN dir=inout}
L 4 80 -30 100 -30 {}
T {XIN} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=XOUT dir=inout}
L 4 80 0 100 0 {}
T {XOUT} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=load_n dir=in}
L 4 80 30 100 30 {}
T {load_n} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
