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
C {opin.sym} -300 -160 0 0 {name=p6 lab=vpk}
C {opin.sym} -300 -120 0 0 {name=p7 lab=vth}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -760 0 0 0.25 0.25 {}
T {vpk holds the negative peak of XIN through M_pk, vth follows the tracked XIN level xlp through M_rep.} -300 -720 0 0 0.25 0.25 {}
T {M_pk runs at about 130 times the current density of M_rep, so vth sits about 0.15 V below vpk at zero signal. The peak follower's conduction shift adds the rest, and the trip comes near 0.23 V of XIN amplitude. Both terms scale with n UT, so the threshold rises with temperature and does not depend on the resistor corner.} -300 -680 0 0 0.25 0.25 {}
T {During the start window both followers get 5 times their current, so vpk tracks XIN and vth tracks xlp instead of holding. At the end of the window only the extra current stops, so vpk is released from about 70 mV above its no-signal level and no switch touches XIN.} -300 -640 0 0 0.25 0.25 {}
T {xlp is driven by a slew-limited follower of XIN, so it sits at the median of XIN at any amplitude and every node has a driven path.} -300 -600 0 0 0.25 0.25 {}

C {capa.sym} 0 0 0 0 {name=Cw_xin value=5f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p9 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 0 30 0 1 {name=p10 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_vpk value=5f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p11 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 420 30 0 1 {name=p12 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_vth value=5f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p13 sig_type=std_logic lab=vth}
C {lab_pin.sym} 840 30 0 1 {name=p14 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {capa.sym} 1260 0 0 0 {name=Cw_xlp value=2f m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=p15 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 1260 30 0 1 {name=p16 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 45 0 0 0.18 0.18 {}
C {capa.sym} 1680 0 0 0 {name=Cw_tail value=1f m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=p17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1680 30 0 1 {name=p18 sig_type=std_logic lab=VSS}
T {wire load estimate} 1740 45 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_en_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=p20 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 290 0 1 {name=p21 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 260 0 1 {name=p22 sig_type=std_logic lab=VDD}
T {enable inverter} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M_en_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p23 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 260 0 0 {name=p24 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 290 0 1 {name=p25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M_dly_src w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=p28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 290 0 1 {name=p29 sig_type=std_logic lab=dly}
C {lab_pin.sym} 860 260 0 1 {name=p30 sig_type=std_logic lab=VDD}
T {same source as M_src_pk, charges C_dly} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_dly_clr w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p31 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1240 260 0 0 {name=p32 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 290 0 1 {name=p33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=p34 sig_type=std_logic lab=VSS}
T {clears the delay while disabled; long, so that its leakage at ff 70 C stays well below the charging current} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=p35 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1680 290 0 1 {name=p36 sig_type=std_logic lab=VSS}
T {1.35 pF, about 0.33 ms to the inverter threshold} 1740 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M_rel_p w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=p37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=p38 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2120 290 0 1 {name=p39 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 260 0 1 {name=p40 sig_type=std_logic lab=VDD}
T {long channel limits the crowbar current on the slow dly ramp} 2160 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=M_rel_n w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=p41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2500 260 0 0 {name=p42 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2540 290 0 1 {name=p43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 260 0 0 {name=M_relb_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 230 0 1 {name=p45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 260 0 0 {name=p46 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2960 290 0 1 {name=p47 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2960 260 0 1 {name=p48 sig_type=std_logic lab=VDD}
T {hold_b is low while disabled and during the start window} 3000 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 260 0 0 {name=M_relb_n w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 230 0 1 {name=p49 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3340 260 0 0 {name=p50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3380 290 0 1 {name=p51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 260 0 1 {name=p52 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M_src_pk w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=p54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 550 0 1 {name=p55 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 20 520 0 1 {name=p56 sig_type=std_logic lab=VDD}
T {1/533 of the reference PMOS unit, about 1.6 nA; hold ripple I T / C near 20 mV} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M_bst_pk w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 520 0 0 {name=p58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 550 0 1 {name=p59 sig_type=std_logic lab=bst_pk}
C {lab_pin.sym} 440 520 0 1 {name=p60 sig_type=std_logic lab=VDD}
T {4 times M_src_pk, charges vpk within the window} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M_bsw_pk w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p61 sig_type=std_logic lab=bst_pk}
C {lab_pin.sym} 820 520 0 0 {name=p62 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 860 550 0 1 {name=p63 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 860 520 0 1 {name=p64 sig_type=std_logic lab=VDD}
T {boost switch; the source stays on its gate line, so vbp never sees a switch} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=M_pk w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=p65 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1240 520 0 0 {name=p66 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 1280 550 0 1 {name=p67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 520 0 1 {name=p68 sig_type=std_logic lab=vpk}
T {peak follower, long and narrow for a high current density; 3 um2 keeps its share of the mismatch near 1 mV} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 520 0 0 {name=C_hold_pk model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 490 0 1 {name=p69 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1680 550 0 1 {name=p70 sig_type=std_logic lab=VSS}
T {2.65 pF hold capacitor} 1740 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=M_clr_pk w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=p71 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 2080 520 0 0 {name=p72 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 550 0 1 {name=p73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 520 0 1 {name=p74 sig_type=std_logic lab=VSS}
T {holds vpk at VSS while disabled; long for low leakage} 2160 565 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M_tail w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=p76 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=p77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 780 0 1 {name=p78 sig_type=std_logic lab=VDD}
T {4 times M_src_pk; a lower tail current leaves the mirror diode below 4 UT at ff 70 C, which skews the slew and pulls xlp down} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_in_xin w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=p79 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 780 0 0 {name=p80 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 440 810 0 1 {name=p81 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 440 780 0 1 {name=p82 sig_type=std_logic lab=tail}
T {input pair, 2 um2 each for about 2 mV of offset} 480 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=M_in_xlp w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=p83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 780 0 0 {name=p84 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 860 810 0 1 {name=p85 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 860 780 0 1 {name=p86 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M_ld w=0.15u l=75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=p87 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 1240 780 0 0 {name=p88 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 1280 810 0 1 {name=p89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 780 0 1 {name=p90 sig_type=std_logic lab=VSS}
T {mirror, narrow and long enough to keep its diode above 4 UT at ff 70 C, because its mismatch skews the slew and moves xlp by about A pi delta / 4 at amplitude A} 1320 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=M_lo w=0.15u l=75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=p91 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 1660 780 0 0 {name=p92 sig_type=std_logic lab=ota_d}
C {lab_pin.sym} 1700 810 0 1 {name=p93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 780 0 1 {name=p94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=M_tail_clr w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=p95 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2080 780 0 0 {name=p96 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 810 0 1 {name=p97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 780 0 1 {name=p98 sig_type=std_logic lab=VSS}
T {holds the tail at VSS while disabled} 2160 825 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2520 780 0 0 {name=C_lp model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 2520 750 0 1 {name=p99 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 2520 810 0 1 {name=p100 sig_type=std_logic lab=VSS}
T {2.65 pF tracking capacitor} 2580 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 780 0 0 {name=M_lp_set w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2960 750 0 1 {name=p101 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 2920 780 0 0 {name=p102 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2960 810 0 1 {name=p103 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2960 780 0 1 {name=p104 sig_type=std_logic lab=VSS}
T {sets xlp to vbn, the no-signal XIN level, while disabled and during the window} 3000 825 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M_src_th w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=p106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1070 0 1 {name=p107 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 1040 0 1 {name=p108 sig_type=std_logic lab=VDD}
T {same source as M_src_pk} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_bst_th w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1040 0 0 {name=p110 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 440 1070 0 1 {name=p111 sig_type=std_logic lab=bst_th}
C {lab_pin.sym} 440 1040 0 1 {name=p112 sig_type=std_logic lab=VDD}
T {same boost as M_bst_pk} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=M_bsw_th w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p113 sig_type=std_logic lab=bst_th}
C {lab_pin.sym} 820 1040 0 0 {name=p114 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 860 1070 0 1 {name=p115 sig_type=std_logic lab=vth}
C {lab_pin.sym} 860 1040 0 1 {name=p116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=M_rep w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=p117 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1240 1040 0 0 {name=p118 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 1280 1070 0 1 {name=p119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 1040 0 1 {name=p120 sig_type=std_logic lab=vth}
T {replica follower, wide and short for a low current density} 1320 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1040 0 0 {name=C_hold_th model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=p121 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1680 1070 0 1 {name=p122 sig_type=std_logic lab=VSS}
T {equal to C_hold_pk, so that comparator kickback is common mode} 1740 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=M_clr_th w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=p123 sig_type=std_logic lab=vth}
C {lab_pin.sym} 2080 1040 0 0 {name=p124 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 1070 0 1 {name=p125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1040 0 1 {name=p126 sig_type=std_logic lab=VSS}
T {same as M_clr_pk} 2160 1085 0 0 0.18 0.18 {}
