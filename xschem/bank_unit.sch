v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -320 0 0 {name=p2 lab=PIN}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=load_n}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
T {A plain off NMOS leaks near 20 Mohm at ff 70 C, close to the worst-loss point 1/(w C_u) = 70 Mohm, so the open switch is driven to a negative Vgs instead.} -300 -660 0 0 0.25 0.25 {}
C {capa.sym} 0 0 0 0 {name=Cw_pin value=3f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p4 sig_type=std_logic lab=PIN}
C {lab_pin.sym} 0 30 0 1 {name=p5 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_bottom value=1f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p6 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 420 30 0 1 {name=p7 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C_unit w=6.67u l=6.67u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p8 sig_type=std_logic lab=PIN}
C {lab_pin.sym} 840 30 0 1 {name=p9 sig_type=std_logic lab=bottom}
T {unit MIM of about 68 fF, top plate on the pin, fitted on the rn testbench so that the closed banks read 3.7 pF} 900 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M_switch w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p10 sig_type=std_logic lab=bottom}
C {lab_pin.sym} -20 260 0 0 {name=p11 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 290 0 1 {name=p12 sig_type=std_logic lab=lift}
C {lab_pin.sym} 20 260 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {switch, its source sits at VDD while open. Small gate, because gate tunnelling of the on devices dominates the closed unit leakage} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M_close_n w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p14 sig_type=std_logic lab=close}
C {lab_pin.sym} 400 260 0 0 {name=p15 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 440 290 0 1 {name=p16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p17 sig_type=std_logic lab=VSS}
T {local inverter, close = not load_n, long pull-down because 128 of them leak at ff 70 C} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M_close_p w=0.3u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p22 sig_type=std_logic lab=close}
C {lab_pin.sym} -20 520 0 0 {name=p23 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 20 490 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=p25 sig_type=std_logic lab=VDD}
T {local inverter} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M_lift_n w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p26 sig_type=std_logic lab=lift}
C {lab_pin.sym} 400 520 0 0 {name=p27 sig_type=std_logic lab=close}
C {lab_pin.sym} 440 550 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=p29 sig_type=std_logic lab=VSS}
T {second inverter, grounds the switch source when closed} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M_lift_p w=0.15u l=0.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=p34 sig_type=std_logic lab=lift}
C {lab_pin.sym} -20 780 0 0 {name=p35 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 750 0 1 {name=p36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=p37 sig_type=std_logic lab=VDD}
T {lifts the switch source to VDD when open} 60 825 0 0 0.18 0.18 {}
