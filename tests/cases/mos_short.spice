* XM2 has lost its body terminal
.subckt short VDD VSS a y
XM1 y a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 y a VSS sg13_hv_nmos w=0.15u l=0.13u ng=1 m=1
.ends
