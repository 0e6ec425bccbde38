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
C {ipin.sym} -300 -280 0 0 {name=p3 lab=vbp}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=en_i}
C {opin.sym} -300 -160 0 0 {name=p6 lab=CLK}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
T {Two matched starved inverters, a starved keeper that gives the second one hysteresis, and a three-inverter driver. CLK is the inverse of XIN.} -300 -660 0 0 0.25 0.25 {}
T {M_short ties in1 to out1 for about 0.2 ms after enable, because the rise of XIN from VSS would otherwise push in1 off its bias for tens of ms.} -300 -620 0 0 0.25 0.25 {}

C {capa.sym} 0 0 0 0 {name=Cw_in1 value=1f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p7 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 30 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_out1 value=1f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p9 sig_type=std_logic lab=out1}
C {lab_pin.sym} 420 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_out2 value=1f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p11 sig_type=std_logic lab=out2}
C {lab_pin.sym} 840 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {capa.sym} 1260 0 0 0 {name=Cw_out3 value=1f m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=p13 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1260 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 45 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_en_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=p16 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 290 0 1 {name=p17 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 260 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {enable inverter} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M_en_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 260 0 0 {name=p20 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 290 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M_dly_src w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=p24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 290 0 1 {name=p25 sig_type=std_logic lab=dly}
C {lab_pin.sym} 860 260 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {about 3 nA from vbp charges C_dly} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_dly_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p27 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1240 260 0 0 {name=p28 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 290 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=p31 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1680 290 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {1.35 pF} 1740 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M_rel_p w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=p33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=p34 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2120 290 0 1 {name=p35 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 260 0 1 {name=p36 sig_type=std_logic lab=VDD}
T {long channel limits the crowbar current on the slow dly ramp} 2160 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=M_rel_n w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=p37 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2500 260 0 0 {name=p38 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2540 290 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 260 0 0 {name=M_short w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 230 0 1 {name=p41 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2920 260 0 0 {name=p42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2960 290 0 1 {name=p43 sig_type=std_logic lab=out1}
C {lab_pin.sym} 2960 260 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {start-window bias of stage 1} 3000 305 0 0 0.18 0.18 {}

C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C_in model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=p45 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 550 0 1 {name=p46 sig_type=std_logic lab=XIN}
T {97 fF coupling, top plate on in1} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M_src1 w=0.25u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 520 0 0 {name=p48 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 550 0 1 {name=p49 sig_type=std_logic lab=src1}
C {lab_pin.sym} 440 520 0 1 {name=p50 sig_type=std_logic lab=VDD}
T {quarter unit, 27 nA} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M_p1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p51 sig_type=std_logic lab=src1}
C {lab_pin.sym} 820 520 0 0 {name=p52 sig_type=std_logic lab=in1}
C {lab_pin.sym} 860 550 0 1 {name=p53 sig_type=std_logic lab=out1}
C {lab_pin.sym} 860 520 0 1 {name=p54 sig_type=std_logic lab=VDD}
T {small gate keeps in1 light} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M_n1 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p55 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1240 520 0 0 {name=p56 sig_type=std_logic lab=in1}
C {lab_pin.sym} 1280 550 0 1 {name=p57 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1280 520 0 1 {name=p58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=M_sink1 w=0.15u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=p59 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1660 520 0 0 {name=p60 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 550 0 1 {name=p61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=p62 sig_type=std_logic lab=VSS}
T {about 55 nA, twice the source, so that the NMOS side always wins and the keeper cannot hold stage 2} 1740 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=M_fb_out w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=p63 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 2080 520 0 0 {name=p64 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 2120 550 0 1 {name=p65 sig_type=std_logic lab=out1}
C {lab_pin.sym} 2120 520 0 1 {name=p66 sig_type=std_logic lab=fb_mid}
T {pseudo-resistor pair, about 100 Gohm, far above 1/(w C_in)} 2160 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 520 0 0 {name=M_fb_in w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=p67 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 2500 520 0 0 {name=p68 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 2540 550 0 1 {name=p69 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2540 520 0 1 {name=p70 sig_type=std_logic lab=fb_mid}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M_src2 w=0.25u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=p72 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=p73 sig_type=std_logic lab=src2}
C {lab_pin.sym} 20 780 0 1 {name=p74 sig_type=std_logic lab=VDD}
T {stage 2 is a copy of stage 1, so it switches at the bias point of out1} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_p2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=p75 sig_type=std_logic lab=src2}
C {lab_pin.sym} 400 780 0 0 {name=p76 sig_type=std_logic lab=out1}
C {lab_pin.sym} 440 810 0 1 {name=p77 sig_type=std_logic lab=out2}
C {lab_pin.sym} 440 780 0 1 {name=p78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M_n2 w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p79 sig_type=std_logic lab=out2}
C {lab_pin.sym} 820 780 0 0 {name=p80 sig_type=std_logic lab=out1}
C {lab_pin.sym} 860 810 0 1 {name=p81 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 860 780 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M_sink2 w=0.15u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=p83 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 1240 780 0 0 {name=p84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 810 0 1 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=M_off w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=p87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 780 0 0 {name=p88 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1700 810 0 1 {name=p89 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1700 780 0 1 {name=p90 sig_type=std_logic lab=VDD}
T {out2 high while disabled, so CLK is low} 1740 825 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M_keep_src w=0.15u l=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=p92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1070 0 1 {name=p93 sig_type=std_logic lab=keep_src}
C {lab_pin.sym} 20 1040 0 1 {name=p94 sig_type=std_logic lab=VDD}
T {keeper, about 4 nA each way, a seventh of stage 2} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_keep_p w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p95 sig_type=std_logic lab=keep_src}
C {lab_pin.sym} 400 1040 0 0 {name=p96 sig_type=std_logic lab=out3}
C {lab_pin.sym} 440 1070 0 1 {name=p97 sig_type=std_logic lab=out2}
C {lab_pin.sym} 440 1040 0 1 {name=p98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M_keep_n w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p99 sig_type=std_logic lab=out2}
C {lab_pin.sym} 820 1040 0 0 {name=p100 sig_type=std_logic lab=out3}
C {lab_pin.sym} 860 1070 0 1 {name=p101 sig_type=std_logic lab=keep_sink}
C {lab_pin.sym} 860 1040 0 1 {name=p102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M_keep_sink w=0.15u l=200u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p103 sig_type=std_logic lab=keep_sink}
C {lab_pin.sym} 1240 1040 0 0 {name=p104 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1070 0 1 {name=p105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=p106 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M_buf1_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=p108 sig_type=std_logic lab=out2}
C {lab_pin.sym} 20 1330 0 1 {name=p109 sig_type=std_logic lab=out3}
C {lab_pin.sym} 20 1300 0 1 {name=p110 sig_type=std_logic lab=VDD}
T {weak first inverter on the slow out2 edge, to limit its crowbar current} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M_buf1_n w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=p111 sig_type=std_logic lab=out3}
C {lab_pin.sym} 400 1300 0 0 {name=p112 sig_type=std_logic lab=out2}
C {lab_pin.sym} 440 1330 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1300 0 1 {name=p114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M_buf2_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=p115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1300 0 0 {name=p116 sig_type=std_logic lab=out3}
C {lab_pin.sym} 860 1330 0 1 {name=p117 sig_type=std_logic lab=out4}
C {lab_pin.sym} 860 1300 0 1 {name=p118 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M_buf2_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=p119 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1240 1300 0 0 {name=p120 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1280 1330 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=p122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=M_drv_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=p123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1300 0 0 {name=p124 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1700 1330 0 1 {name=p125 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1700 1300 0 1 {name=p126 sig_type=std_logic lab=VDD}
T {drives the comparator and about 20 fF in a few ns} 1740 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M_drv_n w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=p127 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2080 1300 0 0 {name=p128 sig_type=std_logic lab=out4}
C {lab_pin.sym} 2120 1330 0 1 {name=p129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=p130 sig_type=std_logic lab=VSS}
