* An instance line with no subcircuit around it
XM1 y a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
