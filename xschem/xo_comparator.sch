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
C {ipin.sym} -300 -200 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=vbn}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=en_i}
C {opin.sym} -300 -80 0 0 {name=p8 lab=trip}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
T {A low-current preamplifier and gain stage compare vpk with vth continuously, and a static master-slave flip-flop samples the result on the falling edge of CLK. trip is asserted when vpk is below vth and changes only just after a falling CLK edge.} -300 -660 0 0 0.25 0.25 {}
T {No dynamic node and no regenerative latch decides on the analog input: the flip-flop sees a settled logic level in every cycle but the one in which the input crosses.} -300 -620 0 0 0.25 0.25 {}
T {The flip-flop's nodes carry about 20 fF of MIM each. With only their 2 fF of wiring, a transient step across a CLK edge could land the latch in its other state for one time point, which showed up as trip pulses of 1 to 300 ns.} -300 -540 0 0 0.25 0.25 {}
T {The preamplifier's inputs and the gates fed from the high-impedance nodes o1 and o2 are thick-oxide (sg13_hv), which has no gate tunnelling current, so the output swing cannot feed back into those nodes.} -300 -580 0 0 0.25 0.25 {}

C {capa.sym} 0 0 0 0 {name=Cw_o1 value=1f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p9 sig_type=std_logic lab=o1}
C {lab_pin.sym} 0 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_o2 value=1f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p11 sig_type=std_logic lab=o2}
C {lab_pin.sym} 420 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_d value=2f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p13 sig_type=std_logic lab=d}
C {lab_pin.sym} 840 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {capa.sym} 1260 0 0 0 {name=Cw_m1 value=2f m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=p15 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1260 30 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 45 0 0 0.18 0.18 {}
C {capa.sym} 0 260 0 0 {name=Cw_m2 value=2f m=1}
C {lab_pin.sym} 0 230 0 1 {name=p17 sig_type=std_logic lab=m2}
C {lab_pin.sym} 0 290 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 305 0 0 0.18 0.18 {}
C {capa.sym} 420 260 0 0 {name=Cw_m3 value=2f m=1}
C {lab_pin.sym} 420 230 0 1 {name=p19 sig_type=std_logic lab=m3}
C {lab_pin.sym} 420 290 0 1 {name=p20 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 305 0 0 0.18 0.18 {}
C {capa.sym} 840 260 0 0 {name=Cw_s1 value=2f m=1}
C {lab_pin.sym} 840 230 0 1 {name=p21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 840 290 0 1 {name=p22 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 305 0 0 0.18 0.18 {}
C {capa.sym} 1260 260 0 0 {name=Cw_s2 value=2f m=1}
C {lab_pin.sym} 1260 230 0 1 {name=p23 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1260 290 0 1 {name=p24 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 305 0 0 0.18 0.18 {}
C {capa.sym} 0 520 0 0 {name=Cw_s3 value=2f m=1}
C {lab_pin.sym} 0 490 0 1 {name=p25 sig_type=std_logic lab=s3}
C {lab_pin.sym} 0 550 0 1 {name=p26 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 565 0 0 0.18 0.18 {}
C {capa.sym} 420 520 0 0 {name=Cw_trip value=2f m=1}
C {lab_pin.sym} 420 490 0 1 {name=p27 sig_type=std_logic lab=trip}
C {lab_pin.sym} 420 550 0 1 {name=p28 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M_tail w=0.15u l=75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 520 0 0 {name=p30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 550 0 1 {name=p31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {about 10 nA} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 520 0 0 {name=M_in_pk w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p33 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1240 520 0 0 {name=p34 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1280 550 0 1 {name=p35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 520 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {4 um2 for about 1 mV of offset sigma} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 780 0 0 {name=M_in_th w=2u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p37 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 780 0 0 {name=p38 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 810 0 1 {name=p39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 780 0 1 {name=p40 sig_type=std_logic lab=VSS}
T {matched to M_in_pk} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_ld1 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 810 0 1 {name=p41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 780 0 0 {name=p42 sig_type=std_logic lab=d1}
C {lab_pin.sym} 440 750 0 1 {name=p43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 780 0 1 {name=p44 sig_type=std_logic lab=VDD}
T {mirror load} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M_ld2 w=1u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 1 {name=p45 sig_type=std_logic lab=o1}
C {lab_pin.sym} 820 780 0 0 {name=p46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 860 750 0 1 {name=p47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 780 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {mirror load, o1 falls when vpk is below vth} 900 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=M_o1_off w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 1 {name=p49 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1240 780 0 0 {name=p50 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1280 750 0 1 {name=p51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 780 0 1 {name=p52 sig_type=std_logic lab=VDD}
T {holds o1 high while disabled} 1320 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M_en_p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=p53 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 1040 0 0 {name=p54 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 1010 0 1 {name=p55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=p56 sig_type=std_logic lab=VDD}
T {enable inverter} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=M_en_n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p57 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 1040 0 0 {name=p58 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 1070 0 1 {name=p59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1040 0 1 {name=p60 sig_type=std_logic lab=VSS}
T {enable inverter} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1040 0 0 {name=M_g_p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=p61 sig_type=std_logic lab=g_mid}
C {lab_pin.sym} 820 1040 0 0 {name=p62 sig_type=std_logic lab=o1}
C {lab_pin.sym} 860 1010 0 1 {name=p63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1040 0 1 {name=p64 sig_type=std_logic lab=VDD}
T {minimum gate on o1} 900 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=M_g_lim w=0.15u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=p65 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1240 1040 0 0 {name=p66 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 1010 0 1 {name=p67 sig_type=std_logic lab=g_mid}
C {lab_pin.sym} 1280 1040 0 1 {name=p68 sig_type=std_logic lab=VDD}
T {about 16 nA, shields M_g_p from o2} 1320 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M_g_sink w=0.15u l=150u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=p69 sig_type=std_logic lab=o2}
C {lab_pin.sym} -20 1300 0 0 {name=p70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1330 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=p72 sig_type=std_logic lab=VSS}
T {about 5 nA, below the M_g_lim limit} 60 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=M_o2_off w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=p73 sig_type=std_logic lab=o2}
C {lab_pin.sym} 400 1300 0 0 {name=p74 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 440 1330 0 1 {name=p75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1300 0 1 {name=p76 sig_type=std_logic lab=VSS}
T {holds o2 low while disabled} 480 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 1300 0 0 {name=M_d_p w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 1 {name=p77 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 1300 0 0 {name=p78 sig_type=std_logic lab=o2}
C {lab_pin.sym} 860 1270 0 1 {name=p79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1300 0 1 {name=p80 sig_type=std_logic lab=VDD}
T {d is low once tripped} 900 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 1300 0 0 {name=M_d_n w=0.3u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=p81 sig_type=std_logic lab=d}
C {lab_pin.sym} 1240 1300 0 0 {name=p82 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1280 1330 0 1 {name=p83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1300 0 1 {name=p84 sig_type=std_logic lab=VSS}
T {d is low once tripped} 1320 1345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=M_c1p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=p85 sig_type=std_logic lab=ckb}
C {lab_pin.sym} -20 1560 0 0 {name=p86 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 1530 0 1 {name=p87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=p88 sig_type=std_logic lab=VDD}
T {local clock} 60 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=M_c1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=p89 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 400 1560 0 0 {name=p90 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 1590 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1560 0 1 {name=p92 sig_type=std_logic lab=VSS}
T {local clock} 480 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=M_c2p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=p93 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 820 1560 0 0 {name=p94 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 1530 0 1 {name=p95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1560 0 1 {name=p96 sig_type=std_logic lab=VDD}
T {local clock} 900 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=M_c2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=p97 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1240 1560 0 0 {name=p98 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1280 1590 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1560 0 1 {name=p100 sig_type=std_logic lab=VSS}
T {local clock} 1320 1605 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M_t1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=p101 sig_type=std_logic lab=d}
C {lab_pin.sym} -20 1820 0 0 {name=p102 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 1850 0 1 {name=p103 sig_type=std_logic lab=m1}
C {lab_pin.sym} 20 1820 0 1 {name=p104 sig_type=std_logic lab=VSS}
T {master input, open while CLK is high} 60 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1820 0 0 {name=M_t1p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1850 0 1 {name=p105 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 1820 0 0 {name=p106 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 1790 0 1 {name=p107 sig_type=std_logic lab=m1}
C {lab_pin.sym} 440 1820 0 1 {name=p108 sig_type=std_logic lab=VDD}
T {master input, open while CLK is high} 480 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=M_m1p w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1850 0 1 {name=p109 sig_type=std_logic lab=m2}
C {lab_pin.sym} 820 1820 0 0 {name=p110 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 1790 0 1 {name=p111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 1820 0 1 {name=p112 sig_type=std_logic lab=VDD}
T {master} 900 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=M_m1n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=p113 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1240 1820 0 0 {name=p114 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1280 1850 0 1 {name=p115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1820 0 1 {name=p116 sig_type=std_logic lab=VSS}
T {master} 1320 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M_m2p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 1 {name=p117 sig_type=std_logic lab=m3}
C {lab_pin.sym} -20 2080 0 0 {name=p118 sig_type=std_logic lab=m2}
C {lab_pin.sym} 20 2050 0 1 {name=p119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2080 0 1 {name=p120 sig_type=std_logic lab=VDD}
T {NAND with en_i, clears the master while disabled} 60 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=M_m2n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=p121 sig_type=std_logic lab=m3}
C {lab_pin.sym} 400 2080 0 0 {name=p122 sig_type=std_logic lab=m2}
C {lab_pin.sym} 440 2110 0 1 {name=p123 sig_type=std_logic lab=mm}
C {lab_pin.sym} 440 2080 0 1 {name=p124 sig_type=std_logic lab=VSS}
T {NAND with en_i} 480 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=M_t2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=p125 sig_type=std_logic lab=m3}
C {lab_pin.sym} 820 2080 0 0 {name=p126 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 2110 0 1 {name=p127 sig_type=std_logic lab=m1}
C {lab_pin.sym} 860 2080 0 1 {name=p128 sig_type=std_logic lab=VSS}
T {master loop, closed while CLK is low} 900 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=M_t2p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 1 {name=p129 sig_type=std_logic lab=m3}
C {lab_pin.sym} 1240 2080 0 0 {name=p130 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 1280 2050 0 1 {name=p131 sig_type=std_logic lab=m1}
C {lab_pin.sym} 1280 2080 0 1 {name=p132 sig_type=std_logic lab=VDD}
T {master loop, closed while CLK is low} 1320 2125 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=M_t3n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=p133 sig_type=std_logic lab=m2}
C {lab_pin.sym} -20 2340 0 0 {name=p134 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 2370 0 1 {name=p135 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 2340 0 1 {name=p136 sig_type=std_logic lab=VSS}
T {slave input, open while CLK is low} 60 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2340 0 0 {name=M_t3p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=p137 sig_type=std_logic lab=m2}
C {lab_pin.sym} 400 2340 0 0 {name=p138 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 440 2310 0 1 {name=p139 sig_type=std_logic lab=s1}
C {lab_pin.sym} 440 2340 0 1 {name=p140 sig_type=std_logic lab=VDD}
T {slave input, open while CLK is low} 480 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2340 0 0 {name=M_s1pa w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=p141 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 2340 0 0 {name=p142 sig_type=std_logic lab=s1}
C {lab_pin.sym} 860 2310 0 1 {name=p143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 2340 0 1 {name=p144 sig_type=std_logic lab=VDD}
T {NAND with en_i, clears trip while disabled} 900 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2340 0 0 {name=M_s1pb w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=p145 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1240 2340 0 0 {name=p146 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1280 2310 0 1 {name=p147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 2340 0 1 {name=p148 sig_type=std_logic lab=VDD}
T {NAND with en_i} 1320 2385 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M_s1na w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=p149 sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 2600 0 0 {name=p150 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 2630 0 1 {name=p151 sig_type=std_logic lab=sm}
C {lab_pin.sym} 20 2600 0 1 {name=p152 sig_type=std_logic lab=VSS}
T {NAND with en_i} 60 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2600 0 0 {name=M_s1nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=p153 sig_type=std_logic lab=sm}
C {lab_pin.sym} 400 2600 0 0 {name=p154 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 2630 0 1 {name=p155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 2600 0 1 {name=p156 sig_type=std_logic lab=VSS}
T {NAND with en_i} 480 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2600 0 0 {name=M_s2p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2630 0 1 {name=p157 sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 2600 0 0 {name=p158 sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 2570 0 1 {name=p159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 2600 0 1 {name=p160 sig_type=std_logic lab=VDD}
T {slave feedback} 900 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2600 0 0 {name=M_s2n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2570 0 1 {name=p161 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1240 2600 0 0 {name=p162 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 2630 0 1 {name=p163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2600 0 1 {name=p164 sig_type=std_logic lab=VSS}
T {slave feedback} 1320 2645 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=M_t4n w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=p165 sig_type=std_logic lab=s3}
C {lab_pin.sym} -20 2860 0 0 {name=p166 sig_type=std_logic lab=ckd}
C {lab_pin.sym} 20 2890 0 1 {name=p167 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 2860 0 1 {name=p168 sig_type=std_logic lab=VSS}
T {slave loop, closed while CLK is high} 60 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2860 0 0 {name=M_t4p w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2890 0 1 {name=p169 sig_type=std_logic lab=s3}
C {lab_pin.sym} 400 2860 0 0 {name=p170 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 440 2830 0 1 {name=p171 sig_type=std_logic lab=s1}
C {lab_pin.sym} 440 2860 0 1 {name=p172 sig_type=std_logic lab=VDD}
T {slave loop, closed while CLK is high} 480 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2860 0 0 {name=M_op w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=p173 sig_type=std_logic lab=trip}
C {lab_pin.sym} 820 2860 0 0 {name=p174 sig_type=std_logic lab=s2}
C {lab_pin.sym} 860 2830 0 1 {name=p175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 2860 0 1 {name=p176 sig_type=std_logic lab=VDD}
T {output buffer} 900 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2860 0 0 {name=M_on w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=p177 sig_type=std_logic lab=trip}
C {lab_pin.sym} 1240 2860 0 0 {name=p178 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1280 2890 0 1 {name=p179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 2860 0 1 {name=p180 sig_type=std_logic lab=VSS}
T {output buffer} 1320 2905 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3160 0 0 {name=M_m2pb w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3190 0 1 {name=p301 sig_type=std_logic lab=m3}
C {lab_pin.sym} -20 3160 0 0 {name=p302 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 3130 0 1 {name=p303 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 3160 0 1 {name=p304 sig_type=std_logic lab=VDD}
T {NAND with en_i} 60 3205 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3160 0 0 {name=M_m2nb w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3130 0 1 {name=p305 sig_type=std_logic lab=mm}
C {lab_pin.sym} 400 3160 0 0 {name=p306 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 3190 0 1 {name=p307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 3160 0 1 {name=p308 sig_type=std_logic lab=VSS}
T {NAND with en_i} 480 3205 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 3160 0 0 {name=C_m1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3130 0 1 {name=p309 sig_type=std_logic lab=m1}
C {lab_pin.sym} 840 3190 0 1 {name=p310 sig_type=std_logic lab=VSS}
T {about 20 fF, holds the latch state} 900 3205 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3160 0 0 {name=C_m2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3130 0 1 {name=p311 sig_type=std_logic lab=m2}
C {lab_pin.sym} 1260 3190 0 1 {name=p312 sig_type=std_logic lab=VSS}
T {about 20 fF, holds the latch state} 1320 3205 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 3420 0 0 {name=C_m3 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3390 0 1 {name=p313 sig_type=std_logic lab=m3}
C {lab_pin.sym} 0 3450 0 1 {name=p314 sig_type=std_logic lab=VSS}
T {about 20 fF, holds the latch state} 60 3465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 3420 0 0 {name=C_s1 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 420 3390 0 1 {name=p315 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 3450 0 1 {name=p316 sig_type=std_logic lab=VSS}
T {about 20 fF, holds the latch state} 480 3465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 840 3420 0 0 {name=C_s2 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 840 3390 0 1 {name=p317 sig_type=std_logic lab=s2}
C {lab_pin.sym} 840 3450 0 1 {name=p318 sig_type=std_logic lab=VSS}
T {about 20 fF, holds the latch state} 900 3465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 3420 0 0 {name=C_s3 model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 3390 0 1 {name=p319 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1260 3450 0 1 {name=p320 sig_type=std_logic lab=VSS}
T {about 20 fF, holds the latch state} 1320 3465 0 0 0.18 0.18 {}
