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
T {Rf is a tail-limited pair with a mirror into XIN, so its current stays within the tail current in both directions and the drain swing sets the amplitude.} -300 -660 0 0 0.25 0.25 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=M_rfb_src w=1u l=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=p20 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 400 260 0 0 {name=p21 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 230 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 260 0 1 {name=p23 sig_type=std_logic lab=VDD}
T {unit width, eight unit lengths, so one-eighth of a unit current} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M_rfb_dio w=2.4u l=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p24 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 820 260 0 0 {name=p25 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 860 290 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=p27 sig_type=std_logic lab=VSS}
T {eight tail units in parallel} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_rf_tail1 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p28 sig_type=std_logic lab=rf_tail}
C {lab_pin.sym} 1240 260 0 0 {name=p29 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 1280 290 0 1 {name=p30 sig_type=std_logic lab=rf_t1}
C {lab_pin.sym} 1280 260 0 1 {name=p31 sig_type=std_logic lab=VSS}
T {tail, five units in series, 1/40 of the diode, about 0.35 nA. It bounds the Rf current both ways} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M_rf_tail2 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p32 sig_type=std_logic lab=rf_t1}
C {lab_pin.sym} -20 520 0 0 {name=p33 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 20 550 0 1 {name=p34 sig_type=std_logic lab=rf_t2}
C {lab_pin.sym} 20 520 0 1 {name=p35 sig_type=std_logic lab=VSS}
T {tail unit in series. A stack keeps the ratio, a single long device does not} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=M_rf_tail3 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p36 sig_type=std_logic lab=rf_t2}
C {lab_pin.sym} 400 520 0 0 {name=p37 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 440 550 0 1 {name=p38 sig_type=std_logic lab=rf_t3}
C {lab_pin.sym} 440 520 0 1 {name=p39 sig_type=std_logic lab=VSS}
T {tail unit in series} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M_rf_tail4 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p40 sig_type=std_logic lab=rf_t3}
C {lab_pin.sym} 820 520 0 0 {name=p41 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 860 550 0 1 {name=p42 sig_type=std_logic lab=rf_t4}
C {lab_pin.sym} 860 520 0 1 {name=p43 sig_type=std_logic lab=VSS}
T {tail unit in series} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=M_rf_tail5 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p44 sig_type=std_logic lab=rf_t4}
C {lab_pin.sym} 1240 520 0 0 {name=p45 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 1280 550 0 1 {name=p46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=p47 sig_type=std_logic lab=VSS}
T {tail unit in series} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_rf_out w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p48 sig_type=std_logic lab=rf_mir}
C {lab_pin.sym} -20 780 0 0 {name=p49 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 20 810 0 1 {name=p50 sig_type=std_logic lab=rf_tail}
C {lab_pin.sym} 20 780 0 1 {name=p51 sig_type=std_logic lab=VSS}
T {Rf pair, XOUT side, one tail unit} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=M_rf_in w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=p52 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 400 780 0 0 {name=p53 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 440 810 0 1 {name=p54 sig_type=std_logic lab=rf_tail}
C {lab_pin.sym} 440 780 0 1 {name=p55 sig_type=std_logic lab=VSS}
T {Rf pair, XIN side, diode on the output. One unit only, because at Vgs = 0 it still leaks from the tail into XIN at ff 70 C} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M_rf_dio w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=p56 sig_type=std_logic lab=rf_mir}
C {lab_pin.sym} 820 780 0 0 {name=p57 sig_type=std_logic lab=rf_mir}
C {lab_pin.sym} 860 750 0 1 {name=p58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 780 0 1 {name=p59 sig_type=std_logic lab=VDD}
T {mirror diode} 900 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M_rf_mir w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=p60 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1240 780 0 0 {name=p61 sig_type=std_logic lab=rf_mir}
C {lab_pin.sym} 1280 750 0 1 {name=p62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=p63 sig_type=std_logic lab=VDD}
T {mirror output into XIN, so Rf = 2 n Ut / I_tail at DC} 1320 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M_tail_off w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p64 sig_type=std_logic lab=rf_tail}
C {lab_pin.sym} -20 1040 0 0 {name=p65 sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 1070 0 1 {name=p66 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 20 1040 0 1 {name=p67 sig_type=std_logic lab=VSS}
T {grounds the tail while disabled. Its source rides on hold_src, because at Vgs = 0 it would leak nA into the tail at ff 70 C} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_tmr_src w=0.3u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=p68 sig_type=std_logic lab=timer}
C {lab_pin.sym} 400 1040 0 0 {name=p69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1010 0 1 {name=p70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1040 0 1 {name=p71 sig_type=std_logic lab=VDD}
T {charges the timer. Not l=64u: that device, left in triode after the window, stops the ff operating point} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 1040 0 0 {name=C_timer w=32u l=32u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 840 1010 0 1 {name=p72 sig_type=std_logic lab=timer}
C {lab_pin.sym} 840 1070 0 1 {name=p73 sig_type=std_logic lab=VSS}
T {1.5 pF, the window closes 28 to 65 us after enable, pins settle within 21 us} 900 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M_tmr_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p74 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1240 1040 0 0 {name=p75 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1280 1070 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=p77 sig_type=std_logic lab=VSS}
T {empties the timer while disabled} 1320 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M_w1_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p78 sig_type=std_logic lab=win1}
C {lab_pin.sym} -20 1300 0 0 {name=p79 sig_type=std_logic lab=timer}
C {lab_pin.sym} 20 1330 0 1 {name=p80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=p81 sig_type=std_logic lab=VSS}
T {window threshold inverter} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M_w1_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=p82 sig_type=std_logic lab=win1}
C {lab_pin.sym} 400 1300 0 0 {name=p83 sig_type=std_logic lab=timer}
C {lab_pin.sym} 440 1270 0 1 {name=p84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1300 0 1 {name=p85 sig_type=std_logic lab=VDD}
T {window threshold inverter} 480 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M_w2_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=p86 sig_type=std_logic lab=win2}
C {lab_pin.sym} 820 1300 0 0 {name=p87 sig_type=std_logic lab=win1}
C {lab_pin.sym} 860 1330 0 1 {name=p88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1300 0 1 {name=p89 sig_type=std_logic lab=VSS}
T {short channel, sharpens the edge} 900 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=M_w2_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=p90 sig_type=std_logic lab=win2}
C {lab_pin.sym} 1240 1300 0 0 {name=p91 sig_type=std_logic lab=win1}
C {lab_pin.sym} 1280 1270 0 1 {name=p92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1300 0 1 {name=p93 sig_type=std_logic lab=VDD}
T {short channel} 1320 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M_w3_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=p94 sig_type=std_logic lab=win}
C {lab_pin.sym} -20 1560 0 0 {name=p95 sig_type=std_logic lab=win2}
C {lab_pin.sym} 20 1590 0 1 {name=p96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1560 0 1 {name=p97 sig_type=std_logic lab=VSS}
T {drives the preset switch} 60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=M_w3_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1590 0 1 {name=p98 sig_type=std_logic lab=win}
C {lab_pin.sym} 400 1560 0 0 {name=p99 sig_type=std_logic lab=win2}
C {lab_pin.sym} 440 1530 0 1 {name=p100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1560 0 1 {name=p101 sig_type=std_logic lab=VDD}
T {drives the preset switch} 480 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=M_pre_in w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=p102 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 820 1560 0 0 {name=p103 sig_type=std_logic lab=win}
C {lab_pin.sym} 860 1590 0 1 {name=p104 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 860 1560 0 1 {name=p105 sig_type=std_logic lab=VSS}
T {preset switch, XIN half. In the window both halves tie XIN to XOUT, so the core sets both to its own Vgs} 900 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M_pre_out w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=p106 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 1240 1560 0 0 {name=p107 sig_type=std_logic lab=win}
C {lab_pin.sym} 1280 1590 0 1 {name=p108 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 1280 1560 0 1 {name=p109 sig_type=std_logic lab=VSS}
T {preset switch, XOUT half} 1320 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M_pre_lift w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=p110 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} -20 1820 0 0 {name=p111 sig_type=std_logic lab=win}
C {lab_pin.sym} 20 1790 0 1 {name=p112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=p113 sig_type=std_logic lab=VDD}
T {lifts the middle to VDD outside the window, so both halves see a negative Vgs while the pins swing} 60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M_dis_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=p114 sig_type=std_logic lab=dis}
C {lab_pin.sym} 400 1820 0 0 {name=p115 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 1850 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=p117 sig_type=std_logic lab=VSS}
T {local inverter of en_i} 480 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=M_dis_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=p118 sig_type=std_logic lab=dis}
C {lab_pin.sym} 820 1820 0 0 {name=p119 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 860 1790 0 1 {name=p120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1820 0 1 {name=p121 sig_type=std_logic lab=VDD}
T {local inverter} 900 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=M_hold_in w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=p122 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1240 1820 0 0 {name=p123 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1280 1850 0 1 {name=p124 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 1280 1820 0 1 {name=p125 sig_type=std_logic lab=VSS}
T {holds XIN at VSS while disabled. Its source is lifted to VDD while enabled to keep its leakage into XIN in the pA range at ff 70 C. l=2u, because it conducts from VDD once XIN swings below VSS} 1320 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M_hsrc_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=p126 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} -20 2080 0 0 {name=p127 sig_type=std_logic lab=dis}
C {lab_pin.sym} 20 2110 0 1 {name=p128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2080 0 1 {name=p129 sig_type=std_logic lab=VSS}
T {grounds hold_src while disabled} 60 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=M_hsrc_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 1 {name=p130 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 400 2080 0 0 {name=p131 sig_type=std_logic lab=dis}
C {lab_pin.sym} 440 2050 0 1 {name=p132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 2080 0 1 {name=p133 sig_type=std_logic lab=VDD}
T {lifts hold_src while enabled} 480 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=M_hold_out w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=p134 sig_type=std_logic lab=XOUT}
C {lab_pin.sym} 820 2080 0 0 {name=p135 sig_type=std_logic lab=dis}
C {lab_pin.sym} 860 2110 0 1 {name=p136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2080 0 1 {name=p137 sig_type=std_logic lab=VSS}
T {holds XOUT at VSS while disabled} 900 2125 0 0 0.18 0.18 {}
