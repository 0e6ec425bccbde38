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
B 5 -102.5 -12.5 -97.5 -7.5 {name=VSS dir=inout}
L 4 -100 -10 -80 -10 {}
T {VSS} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=XIN dir=inout}
L 4 -100 10 -80 10 {}
T {XIN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbp dir=in}
L 4 -100 30 -80 30 {}
T {vbp} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vbn dir=in}
L 4 80 -30 100 -30 {}
T {vbn} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=en_i dir=in}
L 4 80 -10 100 -10 {}
T {en_i} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=CLK dir=out}
L 4 80 10 100 10 {}
T {CLK} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=hold dir=out}
L 4 80 30 100 30 {}
T {hold} 75 24 0 1 0.2 0.2 {}
T {@symname} 0 55 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -75 0 0 0.2 0.2 {hcenter=true}
