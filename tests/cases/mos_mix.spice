* Three thin-oxide and three other MOS among other instances
.subckt mix VDD VSS a b y
XM1 y a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XM2 y a VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XM3 b y VDD VDD sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XM4 b y
+ VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
M5 b a VSS VSS nokit_nmos w=1u l=1u
xm6 a b VSS VSS SG13_LV_NMOS w=1u l=1u
XC1 a VSS cap_cmim w=5u l=5u m=1
Xinv a b VDD VSS sg13g2_inv_1
R1 a b 1k
.ends
