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
T {Two matched starved inverters and a three-inverter driver. CLK is the inverse of XIN.} -300 -660 0 0 0.25 0.25 {}
T {In both starved stages the input devices sit at the rails and the mirror devices next to the output, so the output swing never reaches an input device. The input gates then pass no gate current back into the high-impedance node that drives them.} -300 -620 0 0 0.25 0.25 {}
T {M_short ties in1 to out1 until the start window ends, because the rise of XIN from VSS would otherwise push in1 off its bias for tens of ms.} -300 -580 0 0 0.25 0.25 {}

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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_en_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=p15 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 260 0 0 {name=p16 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 230 0 1 {name=p17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {enable inverter} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M_en_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p19 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 260 0 0 {name=p20 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 290 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {enable inverter} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M_dly_src w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=p23 sig_type=std_logic lab=dly}
C {lab_pin.sym} 820 260 0 0 {name=p24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 230 0 1 {name=p25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 260 0 1 {name=p26 sig_type=std_logic lab=VDD}
T {about 3 nA into C_dly, a 0.3 ms window} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_dly_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p27 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1240 260 0 0 {name=p28 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 290 0 1 {name=p29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=p30 sig_type=std_logic lab=VSS}
T {empties C_dly while disabled} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 1 {name=p31 sig_type=std_logic lab=dly}
C {lab_pin.sym} 0 550 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {1.35 pF} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M_w1p w=0.15u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 550 0 1 {name=p33 sig_type=std_logic lab=w1}
C {lab_pin.sym} 400 520 0 0 {name=p34 sig_type=std_logic lab=dly}
C {lab_pin.sym} 440 490 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 520 0 1 {name=p36 sig_type=std_logic lab=VDD}
T {long, so the slow ramp on dly draws little current} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M_w1n w=0.15u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p37 sig_type=std_logic lab=w1}
C {lab_pin.sym} 820 520 0 0 {name=p38 sig_type=std_logic lab=dly}
C {lab_pin.sym} 860 550 0 1 {name=p39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {long, so the slow ramp on dly draws little current} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M_w2p w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 550 0 1 {name=p41 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1240 520 0 0 {name=p42 sig_type=std_logic lab=w1}
C {lab_pin.sym} 1280 490 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 520 0 1 {name=p44 sig_type=std_logic lab=VDD}
T {sharpens the release edge} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M_w2n w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p45 sig_type=std_logic lab=w2}
C {lab_pin.sym} -20 780 0 0 {name=p46 sig_type=std_logic lab=w1}
C {lab_pin.sym} 20 810 0 1 {name=p47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 780 0 1 {name=p48 sig_type=std_logic lab=VSS}
T {sharpens the release edge} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_w3p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=p49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 400 780 0 0 {name=p50 sig_type=std_logic lab=w2}
C {lab_pin.sym} 440 750 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {drives M_short} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M_w3n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p53 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 780 0 0 {name=p54 sig_type=std_logic lab=w2}
C {lab_pin.sym} 860 810 0 1 {name=p55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {drives M_short} 900 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M_short w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=p57 sig_type=std_logic lab=in1}
C {lab_pin.sym} 1240 780 0 0 {name=p58 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 810 0 1 {name=p59 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1280 780 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {presets in1 to the stage bias in the window} 1320 825 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C_in model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=p61 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 1070 0 1 {name=p62 sig_type=std_logic lab=XIN}
T {96 fF, far above the gate load of stage 1} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_p1 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=p63 sig_type=std_logic lab=src1}
C {lab_pin.sym} 400 1040 0 0 {name=p64 sig_type=std_logic lab=in1}
C {lab_pin.sym} 440 1010 0 1 {name=p65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 1040 0 1 {name=p66 sig_type=std_logic lab=VDD}
T {input at the rail, W/L 1 like M_n1} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=M_src1 w=0.25u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=p67 sig_type=std_logic lab=out1}
C {lab_pin.sym} 820 1040 0 0 {name=p68 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 1010 0 1 {name=p69 sig_type=std_logic lab=src1}
C {lab_pin.sym} 860 1040 0 1 {name=p70 sig_type=std_logic lab=VDD}
T {about 28 nA, shields M_p1 from out1} 900 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=M_sink1 w=0.15u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p71 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1240 1040 0 0 {name=p72 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1070 0 1 {name=p73 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1280 1040 0 1 {name=p74 sig_type=std_logic lab=VSS}
T {about 55 nA limit, shields M_n1 from out1} 1320 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M_n1 w=0.3u l=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p75 sig_type=std_logic lab=sink1}
C {lab_pin.sym} -20 1300 0 0 {name=p76 sig_type=std_logic lab=in1}
C {lab_pin.sym} 20 1330 0 1 {name=p77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=p78 sig_type=std_logic lab=VSS}
T {input at the rail} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M_fb_out w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=p79 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 400 1300 0 0 {name=p80 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 440 1270 0 1 {name=p81 sig_type=std_logic lab=out1}
C {lab_pin.sym} 440 1300 0 1 {name=p82 sig_type=std_logic lab=VDD}
T {self-bias pseudo-resistor, well on VDD} 480 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=M_fb_in w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=p83 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 820 1300 0 0 {name=p84 sig_type=std_logic lab=fb_mid}
C {lab_pin.sym} 860 1270 0 1 {name=p85 sig_type=std_logic lab=in1}
C {lab_pin.sym} 860 1300 0 1 {name=p86 sig_type=std_logic lab=VDD}
T {self-bias pseudo-resistor, well on VDD} 900 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=M_p2 w=0.15u l=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 1 {name=p87 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1240 1300 0 0 {name=p88 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1280 1270 0 1 {name=p89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1300 0 1 {name=p90 sig_type=std_logic lab=VDD}
T {small gate, because out1 is a high-impedance node} 1320 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M_src2 w=0.25u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=p91 sig_type=std_logic lab=out2}
C {lab_pin.sym} -20 1560 0 0 {name=p92 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1530 0 1 {name=p93 sig_type=std_logic lab=src2}
C {lab_pin.sym} 20 1560 0 1 {name=p94 sig_type=std_logic lab=VDD}
T {same current as stage 1, shields M_p2} 60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M_sink2 w=0.15u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=p95 sig_type=std_logic lab=out2}
C {lab_pin.sym} 400 1560 0 0 {name=p96 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1590 0 1 {name=p97 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 440 1560 0 1 {name=p98 sig_type=std_logic lab=VSS}
T {same limit as stage 1, shields M_n2} 480 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=M_n2 w=0.15u l=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=p99 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 820 1560 0 0 {name=p100 sig_type=std_logic lab=out1}
C {lab_pin.sym} 860 1590 0 1 {name=p101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1560 0 1 {name=p102 sig_type=std_logic lab=VSS}
T {small gate, W/L 1 like stage 1} 900 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=M_off w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 1 {name=p103 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1240 1560 0 0 {name=p104 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1280 1530 0 1 {name=p105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 1560 0 1 {name=p106 sig_type=std_logic lab=VDD}
T {holds CLK low while disabled} 1320 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M_b1p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=p107 sig_type=std_logic lab=out3}
C {lab_pin.sym} -20 1820 0 0 {name=p108 sig_type=std_logic lab=out2}
C {lab_pin.sym} 20 1790 0 1 {name=p109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1820 0 1 {name=p110 sig_type=std_logic lab=VDD}
T {driver, first inverter} 60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=M_b1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=p111 sig_type=std_logic lab=out3}
C {lab_pin.sym} 400 1820 0 0 {name=p112 sig_type=std_logic lab=out2}
C {lab_pin.sym} 440 1850 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=p114 sig_type=std_logic lab=VSS}
T {driver, first inverter} 480 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=M_b2p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=p115 sig_type=std_logic lab=out4}
C {lab_pin.sym} 820 1820 0 0 {name=p116 sig_type=std_logic lab=out3}
C {lab_pin.sym} 860 1790 0 1 {name=p117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1820 0 1 {name=p118 sig_type=std_logic lab=VDD}
T {driver, second inverter} 900 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=M_b2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=p119 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1240 1820 0 0 {name=p120 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1280 1850 0 1 {name=p121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1820 0 1 {name=p122 sig_type=std_logic lab=VSS}
T {driver, second inverter} 1320 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M_drv_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=p123 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -20 2080 0 0 {name=p124 sig_type=std_logic lab=out4}
C {lab_pin.sym} 20 2050 0 1 {name=p125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=p126 sig_type=std_logic lab=VDD}
T {drives CLK, the comparator and the controller} 60 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=M_drv_n w=0.4u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=p127 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 400 2080 0 0 {name=p128 sig_type=std_logic lab=out4}
C {lab_pin.sym} 440 2110 0 1 {name=p129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2080 0 1 {name=p130 sig_type=std_logic lab=VSS}
T {drives CLK, the comparator and the controller} 480 2125 0 0 0.18 0.18 {}
