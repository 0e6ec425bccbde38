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
C {ipin.sym} -300 -240 0 0 {name=p4 lab=load_n}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -740 0 0 0.25 0.25 {}
T {One driver serves the XIN and XOUT units of the same index. load_n low closes both.} -300 -700 0 0 0.25 0.25 {}
T {An open plate follows its pin, and its mean settles near the pin's amplitude because the switch conducts on the plate's negative peaks. A hold path of 10 Gohm or more cannot pull it to VSS against that, so closing a branch still moves the pin's DC level.} -300 -660 0 0 0.25 0.25 {}
C {capa.sym} 0 0 0 0 {name=Cw_xin value=3f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p5 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 0 30 0 1 {name=p6 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_xout value=3f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p7 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 420 30 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_bottom_in value=1f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p9 sig_type=std_logic lab=bottom_in}
C {lab_pin.sym} 840 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {capa.sym} 1260 0 0 0 {name=Cw_bottom_out value=1f m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=p11 sig_type=std_logic lab=bottom_out}
C {lab_pin.sym} 1260 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 45 0 0 0.18 0.18 {}
C {capa.sym} 1680 0 0 0 {name=Cw_close value=2f m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=p13 sig_type=std_logic lab=close}
C {lab_pin.sym} 1680 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {wire load estimate, gate line to both halves} 1740 45 0 0 0.18 0.18 {}
C {capa.sym} 2100 0 0 0 {name=Cw_lift value=2f m=1}
C {lab_pin.sym} 2100 -30 0 1 {name=p15 sig_type=std_logic lab=lift}
C {lab_pin.sym} 2100 30 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {wire load estimate, source line to both halves} 2160 45 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C_in w=7.0u l=7.0u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 230 0 1 {name=p17 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 0 290 0 1 {name=p18 sig_type=std_logic lab=bottom_in}
T {unit MIM of about 75 fF, top plate on the pin, fitted on the rn testbench so that the closed bank reads 3.7 pF} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C_out w=7.0u l=7.0u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 420 230 0 1 {name=p19 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 420 290 0 1 {name=p20 sig_type=std_logic lab=bottom_out}
T {same unit on XOUT} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_switch_in w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p21 sig_type=std_logic lab=bottom_in}
C {lab_pin.sym} -20 520 0 0 {name=p22 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 550 0 1 {name=p23 sig_type=std_logic lab=lift}
C {lab_pin.sym} 20 520 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {switch, source lifted to VDD while open so that its gate sits below the plate. Minimum length, because the halo implants make the shortest lv NMOS the least leaky} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M_switch_out w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p25 sig_type=std_logic lab=bottom_out}
C {lab_pin.sym} 400 520 0 0 {name=p26 sig_type=std_logic lab=close}
C {lab_pin.sym} 440 550 0 1 {name=p27 sig_type=std_logic lab=lift}
C {lab_pin.sym} 440 520 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {same switch on XOUT} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_close_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p29 sig_type=std_logic lab=close}
C {lab_pin.sym} -20 780 0 0 {name=p30 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 20 810 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {driver, close = not load_n. Minimum length for the lowest off current, as for the switch} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_close_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=p33 sig_type=std_logic lab=close}
C {lab_pin.sym} 400 780 0 0 {name=p34 sig_type=std_logic lab=load_n}
C {lab_pin.sym} 440 750 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=p36 sig_type=std_logic lab=VDD}
T {driver pull-up, long for low off current. It only charges two small gates within a 61 us step} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M_lift_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p37 sig_type=std_logic lab=lift}
C {lab_pin.sym} -20 1040 0 0 {name=p38 sig_type=std_logic lab=close}
C {lab_pin.sym} 20 1070 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1040 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {grounds both switch sources when closed. The two units' currents are in antiphase, so it carries little} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_lift_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=p41 sig_type=std_logic lab=lift}
C {lab_pin.sym} 400 1040 0 0 {name=p42 sig_type=std_logic lab=close}
C {lab_pin.sym} 440 1010 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1040 0 1 {name=p44 sig_type=std_logic lab=VDD}
T {lifts both switch sources to VDD when open, long for low off current} 480 1085 0 0 0.18 0.18 {}
