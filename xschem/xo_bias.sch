v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=EN}
C {opin.sym} -300 -280 0 0 {name=p3 lab=vbp}
C {opin.sym} -300 -240 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -200 0 0 {name=p5 lab=en_i}
C {opin.sym} -300 -160 0 0 {name=p6 lab=bias_ok}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
T {Unit mirror devices: PMOS w=1u l=8u from VDD with gate vbp, NMOS w=0.3u l=15u to VSS with gate vbn, 110 nA each.} -300 -660 0 0 0.25 0.25 {}
C {capa.sym} 0 0 0 0 {name=Cw_vbp value=10f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 30 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_vbn value=10f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_kick value=2f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p11 sig_type=std_logic lab=kick}
C {lab_pin.sym} 840 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {capa.sym} 1260 0 0 0 {name=Cw_sense value=2f m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=p13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1260 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M_enb_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p15 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 260 0 0 {name=p16 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 290 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {enable inverter, l=0.5u for low leakage} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M_enb_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=p19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 260 0 0 {name=p20 sig_type=std_logic lab=EN}
C {lab_pin.sym} 440 230 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=p22 sig_type=std_logic lab=VDD}
T {enable inverter} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M_eni_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p23 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 820 260 0 0 {name=p24 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 290 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {en_i driver} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=M_eni_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=p27 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1240 260 0 0 {name=p28 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 230 0 1 {name=p29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 260 0 1 {name=p30 sig_type=std_logic lab=VDD}
T {en_i driver} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_ref w=0.3u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 520 0 0 {name=p32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {reference NMOS (unit), W/L sets gm/I near 10 /V at 110 nA} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M_k8 w=2.4u l=15u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p35 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 520 0 0 {name=p36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 550 0 1 {name=p37 sig_type=std_logic lab=deg}
C {lab_pin.sym} 440 520 0 1 {name=p38 sig_type=std_logic lab=VSS}
T {K = 8 copies of the unit, one per finger} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=R_deg w=0.5u l=2170u b=0 body=VSS model=rppd spiceprefix=X m=1}
C {lab_pin.sym} 840 490 0 1 {name=p39 sig_type=std_logic lab=deg}
C {lab_pin.sym} 840 550 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {rppd 1.12 Mohm (about 4,300 squares), sets gm_ref near 1.1 uS} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M_mir w=1u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=p41 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 520 0 0 {name=p42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 490 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=p44 sig_type=std_logic lab=VDD}
T {PMOS unit, 110 nA; long L for output resistance} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M_dio w=1u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=p45 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 780 0 0 {name=p46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 750 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {PMOS unit, diode that defines vbp} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_offp w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=p49 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 400 780 0 0 {name=p50 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 750 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {pulls vbp to VDD while disabled} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M_offn w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 780 0 0 {name=p54 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 810 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {pulls vbn to VSS while disabled} 900 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M_kick_set w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=p57 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1240 780 0 0 {name=p58 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1280 750 0 1 {name=p59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=p60 sig_type=std_logic lab=VDD}
T {presets kick high while disabled} 1320 825 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C_kick w=5u l=5u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 1010 0 1 {name=p61 sig_type=std_logic lab=kick}
C {lab_pin.sym} 0 1070 0 1 {name=p62 sig_type=std_logic lab=VDD}
T {38 fF, lifts kick with the supply on a ramp} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M_kick_clr w=0.3u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p63 sig_type=std_logic lab=kick}
C {lab_pin.sym} 400 1040 0 0 {name=p64 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1070 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=p66 sig_type=std_logic lab=VSS}
T {unit copy, clears kick once the loop runs} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M_inj w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 1040 0 0 {name=p68 sig_type=std_logic lab=kick}
C {lab_pin.sym} 860 1070 0 1 {name=p69 sig_type=std_logic lab=inj}
C {lab_pin.sym} 860 1040 0 1 {name=p70 sig_type=std_logic lab=VSS}
T {injector, pulls vbp toward vbn} 900 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M_inj_en w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p71 sig_type=std_logic lab=inj}
C {lab_pin.sym} 1240 1040 0 0 {name=p72 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1280 1070 0 1 {name=p73 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1040 0 1 {name=p74 sig_type=std_logic lab=VSS}
T {blocks the injector while disabled} 1320 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M_ok_src w=0.3u l=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=p75 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 1300 0 0 {name=p76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1270 0 1 {name=p77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=p78 sig_type=std_logic lab=VDD}
T {about 0.18 of I_ref} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M_ok_sink w=0.3u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=p79 sig_type=std_logic lab=sense}
C {lab_pin.sym} 400 1300 0 0 {name=p80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1330 0 1 {name=p81 sig_type=std_logic lab=deg}
C {lab_pin.sym} 440 1300 0 1 {name=p82 sig_type=std_logic lab=VSS}
T {half unit with its source on deg, so it sinks about I_ref/2 at low current and I_ref/16 once I_ref R is up} 480 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M_ok_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=p83 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 1300 0 0 {name=p84 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 1330 0 1 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=p86 sig_type=std_logic lab=VSS}
T {clears sense while disabled} 900 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M_sen_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=p87 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 1240 1300 0 0 {name=p88 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1280 1330 0 1 {name=p89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=p90 sig_type=std_logic lab=VSS}
T {sense inverter} 1320 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M_sen_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=p91 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} -20 1560 0 0 {name=p92 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 1530 0 1 {name=p93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=p94 sig_type=std_logic lab=VDD}
T {sense inverter} 60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M_nor_a w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=p95 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 400 1560 0 0 {name=p96 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 440 1590 0 1 {name=p97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=p98 sig_type=std_logic lab=VSS}
T {NOR of sense_n and en_b} 480 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=M_nor_b w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=p99 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} 820 1560 0 0 {name=p100 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 1590 0 1 {name=p101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1560 0 1 {name=p102 sig_type=std_logic lab=VSS}
T {NOR} 900 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=M_nor_c w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=p103 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1240 1560 0 0 {name=p104 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 1530 0 1 {name=p105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1560 0 1 {name=p106 sig_type=std_logic lab=VDD}
T {NOR, series PMOS twice as wide} 1320 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M_nor_d w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=p107 sig_type=std_logic lab=bias_ok}
C {lab_pin.sym} -20 1820 0 0 {name=p108 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 20 1790 0 1 {name=p109 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 20 1820 0 1 {name=p110 sig_type=std_logic lab=VDD}
T {NOR} 60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=C_vbp model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=p111 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 2630 0 1 {name=p112 sig_type=std_logic lab=VDD}
T {1.35 pF to VDD, keeps the CLK edges' kick on vbp below 2 mV} 60 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2600 0 0 {name=C_vbn model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=p113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 2630 0 1 {name=p114 sig_type=std_logic lab=VSS}
T {1.35 pF to VSS, keeps the CLK edges' kick on vbn below 2 mV} 480 2645 0 0 0.18 0.18 {}
