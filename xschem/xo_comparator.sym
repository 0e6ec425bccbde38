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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vpk dir=in}
L 4 -100 20 -80 20 {}
T {vpk} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vth dir=in}
L 4 -100 40 -80 40 {}
T {vth} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=in}
L 4 80 -40 100 -40 {}
T {vbp} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=in}
L 4 80 -20 100 -20 {}
T {vbn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=en_i dir=in}
L 4 80 0 100 0 {}
T {en_i} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=trip dir=out}
L 4 80 20 100 20 {}
T {trip} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=hold dir=in}
L 4 80 40 100 40 {}
T {hold} 75 34 0 1 0.2 0.2 {}
T {@symname} 0 65 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -85 0 0 0.2 0.2 {hcenter=true}
