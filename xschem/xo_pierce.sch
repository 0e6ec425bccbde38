v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -320 0 0 {name=p2 lab=XIN}
C {iopin.sym} -300 -280 0 0 {name=p3 lab=XOUT}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=en_i}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
C {capa.sym} 0 0 0 0 {name=Cw_xin value=20f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p6 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 0 30 0 1 {name=p7 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_xout value=20f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p8 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 420 30 0 1 {name=p9 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_vbp value=5f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 840 30 0 1 {name=p11 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M_gain w=0.6u l=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=p12 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 1240 0 0 0 {name=p13 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1280 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=p15 sig_type=std_logic lab=VSS}
T {two reference units as fingers, same current density, so gm = 2 gm_ref} 1320 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_src w=2u l=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p16 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} -20 260 0 0 {name=p17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 230 0 1 {name=p18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=p19 sig_type=std_logic lab=VDD}
T {two PMOS units, 220 nA} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M_rf_fwd w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=p20 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 400 260 0 0 {name=p21 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 440 230 0 1 {name=p22 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 440 260 0 1 {name=p23 sig_type=std_logic lab=XOUT}
T {pseudo-resistor, diode from XOUT to XIN, well on its source} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M_rf_rev w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=p24 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 820 260 0 0 {name=p25 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 860 230 0 1 {name=p26 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 860 260 0 1 {name=p27 sig_type=std_logic lab=XIN}
T {antiparallel diode from XIN to XOUT, own well} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_dis_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p28 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1240 260 0 0 {name=p29 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1280 290 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=p31 sig_type=std_logic lab=VSS}
T {local inverter of en_i} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M_dis_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=p32 sig_type=std_logic lab=dis}
C {lab_pin.sym} -20 520 0 0 {name=p33 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 490 0 1 {name=p34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=p35 sig_type=std_logic lab=VDD}
T {local inverter} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M_hold_in w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p36 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 400 520 0 0 {name=p37 sig_type=std_logic lab=dis}
C {lab_pin.sym} 440 550 0 1 {name=p38 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 440 520 0 1 {name=p39 sig_type=std_logic lab=VSS}
T {holds XIN at VSS while disabled. Its source is lifted to VDD while enabled to keep its leakage into XIN in the pA range at ff 70 C} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M_hsrc_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p40 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 820 520 0 0 {name=p41 sig_type=std_logic lab=dis}
C {lab_pin.sym} 860 550 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=p43 sig_type=std_logic lab=VSS}
T {grounds hold_src while disabled} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M_hsrc_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=p44 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 1240 520 0 0 {name=p45 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1280 490 0 1 {name=p46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=p47 sig_type=std_logic lab=VDD}
T {lifts hold_src while enabled} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_hold_out w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p48 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} -20 780 0 0 {name=p49 sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 810 0 1 {name=p50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {holds XOUT at VSS while disabled} 60 825 0 0 0.18 0.18 {}
