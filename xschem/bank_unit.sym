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
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
L 4 -100 -10 -80 -10 {}
T {VDD} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
L 4 -100 10 -80 10 {}
T {VSS} -75 4 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PIN dir=inout}
L 4 80 -10 100 -10 {}
T {PIN} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=load_n dir=in}
L 4 80 10 100 10 {}
T {load_n} 75 4 0 1 0.2 0.2 {}
T {@symname} 0 35 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -55 0 0 0.2 0.2 {hcenter=true}
