* The model of XM2 is cut off into its parameters
.subckt garbled VDD VSS a y
XM1 y a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 y a VSS VSS w=0.15u sg13_lv_nmos l=0.13u ng=1 m=1
.ends
