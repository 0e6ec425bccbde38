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
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -740 0 0 0.25 0.25 {}
T {Two matched starved inverters and a three-inverter driver. CLK is the inverse of XIN.} -300 -700 0 0 0.25 0.25 {}
T {Every device whose gate sits on a high-impedance node is thick-oxide (sg13_hv), which has no gate tunnelling current: the thin-oxide gate current fed the stage outputs back into their gigaohm inputs and stopped the transient.} -300 -660 0 0 0.25 0.25 {}
T {in1 is biased from vrep, the input of a diode-connected replica of stage 1, through M_rpr, a MOS resistor of about 200 Mohm whose current toward in1 is bounded at about 160 pA; M_short presets in1 for about 0.2 ms after enable.} -300 -620 0 0 0.25 0.25 {}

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

C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_lbn_src w=0.3u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=p16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=p17 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 20 260 0 1 {name=p18 sig_type=std_logic lab=VDD}
T {16 nA from vbp into the local thick-oxide NMOS line} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 260 0 0 {name=M_lbn_dio w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p19 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 400 260 0 0 {name=p20 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 440 290 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {unit for every NMOS source below} 480 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M_lbp_snk w=0.3u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p23 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 820 260 0 0 {name=p24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 290 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {about 16 nA from vbn} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 260 0 0 {name=M_lbp_dio w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 260 0 0 {name=p28 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 1280 290 0 1 {name=p29 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 1280 260 0 1 {name=p30 sig_type=std_logic lab=VDD}
T {unit for every PMOS source below} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 260 0 0 {name=M_lbn_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=p31 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 1660 260 0 0 {name=p32 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1700 290 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 260 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {local lines off while disabled} 1740 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 260 0 0 {name=M_lbp_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=p35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=p36 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2120 290 0 1 {name=p37 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 2120 260 0 1 {name=p38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 260 0 0 {name=M_en_p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=p39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 260 0 0 {name=p40 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2540 290 0 1 {name=p41 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2540 260 0 1 {name=p42 sig_type=std_logic lab=VDD}
T {enable inverter} 2580 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2940 260 0 0 {name=M_en_n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 230 0 1 {name=p43 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2920 260 0 0 {name=p44 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2960 290 0 1 {name=p45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 260 0 1 {name=p46 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M_dly_src w=0.3u l=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=p48 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 20 550 0 1 {name=p49 sig_type=std_logic lab=dly}
C {lab_pin.sym} 20 520 0 1 {name=p50 sig_type=std_logic lab=VDD}
T {a tenth of the unit, about 1.6 nA, charges C_dly} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 520 0 0 {name=M_dly_clr w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p51 sig_type=std_logic lab=dly}
C {lab_pin.sym} 400 520 0 0 {name=p52 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 550 0 1 {name=p53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 520 0 1 {name=p54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 840 520 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 840 490 0 1 {name=p55 sig_type=std_logic lab=dly}
C {lab_pin.sym} 840 550 0 1 {name=p56 sig_type=std_logic lab=VSS}
T {1.35 pF} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 520 0 0 {name=M_rel_p w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 520 0 0 {name=p58 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1280 550 0 1 {name=p59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 520 0 1 {name=p60 sig_type=std_logic lab=VDD}
T {long channel limits the crowbar current on the slow dly ramp} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 520 0 0 {name=M_rel_n w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=p61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1660 520 0 0 {name=p62 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1700 550 0 1 {name=p63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 520 0 1 {name=p64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M_short w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=p65 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2080 520 0 0 {name=p66 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 550 0 1 {name=p67 sig_type=std_logic lab=out1}
C {lab_pin.sym} 2120 520 0 1 {name=p68 sig_type=std_logic lab=VSS}
T {start-window preset of in1; thin oxide, because its gate is driven by hold, not by a high-impedance node} 2160 565 0 0 0.18 0.18 {}

C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C_in model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=p69 sig_type=std_logic lab=in1}
C {lab_pin.sym} 0 810 0 1 {name=p70 sig_type=std_logic lab=XIN}
T {97 fF coupling, top plate on in1} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 780 0 0 {name=M_rp_src w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=p71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 780 0 0 {name=p72 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 440 810 0 1 {name=p73 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 440 780 0 1 {name=p74 sig_type=std_logic lab=VDD}
T {replica of stage 1 with its input tied to its output: vrep is stage 1's switching point} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 780 0 0 {name=M_rp w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p75 sig_type=std_logic lab=src_r}
C {lab_pin.sym} 820 780 0 0 {name=p76 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 860 810 0 1 {name=p77 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 860 780 0 1 {name=p78 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 780 0 0 {name=M_rn w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=p79 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1240 780 0 0 {name=p80 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 1280 810 0 1 {name=p81 sig_type=std_logic lab=sink_r}
C {lab_pin.sym} 1280 780 0 1 {name=p82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 780 0 0 {name=M_rn_sink w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=p83 sig_type=std_logic lab=sink_r}
C {lab_pin.sym} 1660 780 0 0 {name=p84 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 1700 810 0 1 {name=p85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=p86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 780 0 0 {name=M_irn w=0.3u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=p87 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2080 780 0 0 {name=p88 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 2120 810 0 1 {name=p89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=p90 sig_type=std_logic lab=VSS}
T {about 1.6 nA sets M_rdp's source-gate voltage} 2160 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 780 0 0 {name=M_rdp w=3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 750 0 1 {name=p91 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2500 780 0 0 {name=p92 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2540 810 0 1 {name=p93 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2540 780 0 1 {name=p94 sig_type=std_logic lab=vrep}
T {ten times M_rpr's W/L, so M_rpr carries at most about 160 pA from vrep; well on vrep, so no body effect} 2580 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2940 780 0 0 {name=M_rpr w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 750 0 1 {name=p95 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2920 780 0 0 {name=p96 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 2960 810 0 1 {name=p97 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2960 780 0 1 {name=p98 sig_type=std_logic lab=vrep}
T {about 200 Mohm near vrep, four times the 51 Mohm of C_in at 32 kHz; its bounded current restores in1 within about 0.2 ms after a large swing} 3000 825 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M_src1 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=p100 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 20 1070 0 1 {name=p101 sig_type=std_logic lab=src1}
C {lab_pin.sym} 20 1040 0 1 {name=p102 sig_type=std_logic lab=VDD}
T {one unit, about 16 nA a stage} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1040 0 0 {name=M_p1 w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p103 sig_type=std_logic lab=src1}
C {lab_pin.sym} 400 1040 0 0 {name=p104 sig_type=std_logic lab=in1}
C {lab_pin.sym} 440 1070 0 1 {name=p105 sig_type=std_logic lab=out1}
C {lab_pin.sym} 440 1040 0 1 {name=p106 sig_type=std_logic lab=VDD}
T {five times the NMOS width: the thick-oxide PMOS is the weaker, and both must carry the stage current at ss 1.08 V} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1040 0 0 {name=M_n1 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p107 sig_type=std_logic lab=out1}
C {lab_pin.sym} 820 1040 0 0 {name=p108 sig_type=std_logic lab=in1}
C {lab_pin.sym} 860 1070 0 1 {name=p109 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 860 1040 0 1 {name=p110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1040 0 0 {name=M_sink1 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p111 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 1240 1040 0 0 {name=p112 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 1280 1070 0 1 {name=p113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=p114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=C_out1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=p115 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1680 1070 0 1 {name=p116 sig_type=std_logic lab=VSS}
T {20 fF: slows the stage edge to about 1 V/us, which the solver follows} 1740 1085 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=M_src2 w=0.3u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=p118 sig_type=std_logic lab=vbph}
C {lab_pin.sym} 20 1330 0 1 {name=p119 sig_type=std_logic lab=src2}
C {lab_pin.sym} 20 1300 0 1 {name=p120 sig_type=std_logic lab=VDD}
T {stage 2 is a copy of stage 1, so it switches at the bias point of out1} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1300 0 0 {name=M_p2 w=5u l=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=p121 sig_type=std_logic lab=src2}
C {lab_pin.sym} 400 1300 0 0 {name=p122 sig_type=std_logic lab=out1}
C {lab_pin.sym} 440 1330 0 1 {name=p123 sig_type=std_logic lab=out2}
C {lab_pin.sym} 440 1300 0 1 {name=p124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1300 0 0 {name=M_n2 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=p125 sig_type=std_logic lab=out2}
C {lab_pin.sym} 820 1300 0 0 {name=p126 sig_type=std_logic lab=out1}
C {lab_pin.sym} 860 1330 0 1 {name=p127 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 860 1300 0 1 {name=p128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=M_sink2 w=0.3u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=p129 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 1240 1300 0 0 {name=p130 sig_type=std_logic lab=vbnh}
C {lab_pin.sym} 1280 1330 0 1 {name=p131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1680 1300 0 0 {name=C_out2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=p133 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1680 1330 0 1 {name=p134 sig_type=std_logic lab=VSS}
T {20 fF, as on out1} 1740 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1300 0 0 {name=M_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=p135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 1300 0 0 {name=p136 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 2120 1330 0 1 {name=p137 sig_type=std_logic lab=out2}
C {lab_pin.sym} 2120 1300 0 1 {name=p138 sig_type=std_logic lab=VDD}
T {out2 high while disabled, so CLK is low} 2160 1345 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=M_buf1_p w=0.3u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=p139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1560 0 0 {name=p140 sig_type=std_logic lab=out2}
C {lab_pin.sym} 20 1590 0 1 {name=p141 sig_type=std_logic lab=out3}
C {lab_pin.sym} 20 1560 0 1 {name=p142 sig_type=std_logic lab=VDD}
T {weak first inverter on the slow out2 edge, to limit its crowbar current} 60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1560 0 0 {name=M_buf1_n w=0.3u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=p143 sig_type=std_logic lab=out3}
C {lab_pin.sym} 400 1560 0 0 {name=p144 sig_type=std_logic lab=out2}
C {lab_pin.sym} 440 1590 0 1 {name=p145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=p146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1560 0 0 {name=M_buf2_p w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=p147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1560 0 0 {name=p148 sig_type=std_logic lab=out3}
C {lab_pin.sym} 860 1590 0 1 {name=p149 sig_type=std_logic lab=out4}
C {lab_pin.sym} 860 1560 0 1 {name=p150 sig_type=std_logic lab=VDD}
T {twice the NMOS width for the PMOS's lower mobility} 900 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1560 0 0 {name=M_buf2_n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=p151 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1240 1560 0 0 {name=p152 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1280 1590 0 1 {name=p153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=p154 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1680 1560 0 0 {name=M_drv_p w=1.2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=p155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1560 0 0 {name=p156 sig_type=std_logic lab=out4}
C {lab_pin.sym} 1700 1590 0 1 {name=p157 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1700 1560 0 1 {name=p158 sig_type=std_logic lab=VDD}
T {drives the comparator and about 20 fF in a few ns} 1740 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1560 0 0 {name=M_drv_n w=0.6u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=p159 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 2080 1560 0 0 {name=p160 sig_type=std_logic lab=out4}
C {lab_pin.sym} 2120 1590 0 1 {name=p161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1560 0 1 {name=p162 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 1820 0 0 {name=M_out1_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=p163 sig_type=std_logic lab=out1}
C {lab_pin.sym} -20 1820 0 0 {name=p164 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 1850 0 1 {name=p165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1820 0 1 {name=p166 sig_type=std_logic lab=VSS}
T {while disabled, out1, in1, vrep and vgp are held at VSS, so no node floats} 60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1820 0 0 {name=M_rep_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=p167 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 400 1820 0 0 {name=p168 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 1850 0 1 {name=p169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1820 0 1 {name=p170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1820 0 0 {name=M_vgp_off w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=p171 sig_type=std_logic lab=vgp}
C {lab_pin.sym} 820 1820 0 0 {name=p172 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 860 1850 0 1 {name=p173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1820 0 1 {name=p174 sig_type=std_logic lab=VSS}
