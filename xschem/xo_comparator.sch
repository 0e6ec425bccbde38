v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p2 lab=CLK}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=vpk}
C {ipin.sym} -300 -240 0 0 {name=p4 lab=vth}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=en_i}
C {opin.sym} -300 -160 0 0 {name=p6 lab=trip}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
T {StrongARM latch strobed by CLK, NAND set-reset latch behind it. trip is asserted when vpk is below vth.} -300 -660 0 0 0.25 0.25 {}

C {capa.sym} 0 0 0 0 {name=Cw_outn value=1f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 30 0 1 {name=p8 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_outp value=1f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_trip value=2f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p11 sig_type=std_logic lab=trip}
C {lab_pin.sym} 840 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_ckb_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=p14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 290 0 1 {name=p15 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 260 0 1 {name=p16 sig_type=std_logic lab=VDD}
T {local clock buffer, small load on CLK} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M_ckb_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p17 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 260 0 0 {name=p18 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 290 0 1 {name=p19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M_cki_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=p22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 290 0 1 {name=p23 sig_type=std_logic lab=cki}
C {lab_pin.sym} 860 260 0 1 {name=p24 sig_type=std_logic lab=VDD}
T {sharp edge into the latch, so that it never resolves during a slow edge} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_cki_n w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p25 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1240 260 0 0 {name=p26 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 290 0 1 {name=p27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=p28 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_tail w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p29 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 520 0 0 {name=p30 sig_type=std_logic lab=cki}
C {lab_pin.sym} 20 550 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {weak clocked tail, so that the integration phase lasts several ns and no static current flows} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M_in_th w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p33 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 520 0 0 {name=p34 sig_type=std_logic lab=vth}
C {lab_pin.sym} 440 550 0 1 {name=p35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 520 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {4 um2 gate for a few mV of offset} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M_in_pk w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p37 sig_type=std_logic lab=x2}
C {lab_pin.sym} 820 520 0 0 {name=p38 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 860 550 0 1 {name=p39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 860 520 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {matched to M_in_th} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M_ln1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1240 520 0 0 {name=p42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 550 0 1 {name=p43 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1280 520 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {latch pair, longer than minimum for matching} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=M_ln2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=p45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1660 520 0 0 {name=p46 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 550 0 1 {name=p47 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1700 520 0 1 {name=p48 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M_lp1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=p50 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 810 0 1 {name=p51 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 780 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {latch pair} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_lp2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=p54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 810 0 1 {name=p55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 440 780 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M_pre1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 780 0 0 {name=p58 sig_type=std_logic lab=cki}
C {lab_pin.sym} 860 810 0 1 {name=p59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 780 0 1 {name=p60 sig_type=std_logic lab=VDD}
T {reset of the four latch nodes while CLK is low} 900 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M_pre2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=p61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 780 0 0 {name=p62 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1280 810 0 1 {name=p63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 780 0 1 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=M_pre3 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 780 0 0 {name=p66 sig_type=std_logic lab=cki}
C {lab_pin.sym} 1700 810 0 1 {name=p67 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1700 780 0 1 {name=p68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=M_pre4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=p69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 780 0 0 {name=p70 sig_type=std_logic lab=cki}
C {lab_pin.sym} 2120 810 0 1 {name=p71 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2120 780 0 1 {name=p72 sig_type=std_logic lab=VDD}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M_set_p1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=p74 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1070 0 1 {name=p75 sig_type=std_logic lab=q}
C {lab_pin.sym} 20 1040 0 1 {name=p76 sig_type=std_logic lab=VDD}
T {q = nand(outn, qb)} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_set_p2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1040 0 0 {name=p78 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1070 0 1 {name=p79 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 1040 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M_set_n1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p81 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 1040 0 0 {name=p82 sig_type=std_logic lab=outn}
C {lab_pin.sym} 860 1070 0 1 {name=p83 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 860 1040 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M_set_n2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p85 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 1240 1040 0 0 {name=p86 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1280 1070 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=p88 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M_rst_p1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=p90 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 1330 0 1 {name=p91 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1300 0 1 {name=p92 sig_type=std_logic lab=VDD}
T {qb = nand(outp, q, en_i), so trip stays low while disabled} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M_rst_p2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=p93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1300 0 0 {name=p94 sig_type=std_logic lab=q}
C {lab_pin.sym} 440 1330 0 1 {name=p95 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1300 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M_rst_p3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=p97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1300 0 0 {name=p98 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 860 1330 0 1 {name=p99 sig_type=std_logic lab=qb}
C {lab_pin.sym} 860 1300 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=M_rst_n1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=p101 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1240 1300 0 0 {name=p102 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1280 1330 0 1 {name=p103 sig_type=std_logic lab=rst_mid1}
C {lab_pin.sym} 1280 1300 0 1 {name=p104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=M_rst_n2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=p105 sig_type=std_logic lab=rst_mid1}
C {lab_pin.sym} 1660 1300 0 0 {name=p106 sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 1330 0 1 {name=p107 sig_type=std_logic lab=rst_mid2}
C {lab_pin.sym} 1700 1300 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=M_rst_n3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=p109 sig_type=std_logic lab=rst_mid2}
C {lab_pin.sym} 2080 1300 0 0 {name=p110 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2120 1330 0 1 {name=p111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1300 0 1 {name=p112 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M_out_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=p113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=p114 sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 1590 0 1 {name=p115 sig_type=std_logic lab=trip}
C {lab_pin.sym} 20 1560 0 1 {name=p116 sig_type=std_logic lab=VDD}
T {output buffer from qb} 60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M_out_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=p117 sig_type=std_logic lab=trip}
C {lab_pin.sym} 400 1560 0 0 {name=p118 sig_type=std_logic lab=qb}
C {lab_pin.sym} 440 1590 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=p120 sig_type=std_logic lab=VSS}
