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
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} -300 -700 0 0 0.25 0.25 {}
T {vpk follows the negative peak of XIN, vth the low-passed XIN level through a follower 1.5 times as wide.} -300 -660 0 0 0.25 0.25 {}
T {The threshold is n UT ln 1.5, about 14 mV at zero signal, plus the peak follower's conduction shift and the hold ripple, all set by the bias. The two followers must be matched in layout.} -300 -620 0 0 0.25 0.25 {}
T {For about 0.2 ms after enable, while XIN settles from VSS, vpk is held at VDD and xlp at vbn, so a warm restart reads as no signal.} -300 -580 0 0 0.25 0.25 {}

C {capa.sym} 0 0 0 0 {name=Cw_xin value=5f m=1}
C {lab_pin.sym} 0 -30 0 1 {name=p8 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 0 30 0 1 {name=p9 sig_type=std_logic lab=VSS}
T {wire load estimate} 60 45 0 0 0.18 0.18 {}
C {capa.sym} 420 0 0 0 {name=Cw_vpk value=5f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=p10 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 420 30 0 1 {name=p11 sig_type=std_logic lab=VSS}
T {wire load estimate} 480 45 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Cw_vth value=5f m=1}
C {lab_pin.sym} 840 -30 0 1 {name=p12 sig_type=std_logic lab=vth}
C {lab_pin.sym} 840 30 0 1 {name=p13 sig_type=std_logic lab=VSS}
T {wire load estimate} 900 45 0 0 0.18 0.18 {}
C {capa.sym} 1260 0 0 0 {name=Cw_xlp value=2f m=1}
C {lab_pin.sym} 1260 -30 0 1 {name=p14 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 1260 30 0 1 {name=p15 sig_type=std_logic lab=VSS}
T {wire load estimate} 1320 45 0 0 0.18 0.18 {}
C {capa.sym} 1680 0 0 0 {name=Cw_lp_mid value=1f m=1}
C {lab_pin.sym} 1680 -30 0 1 {name=p_lp_mid_w sig_type=std_logic lab=lp_mid}
C {lab_pin.sym} 1680 30 0 1 {name=p_lp_mid_g sig_type=std_logic lab=VSS}
T {wire load estimate, which also keeps the pseudo-resistor's middle node from stalling the transient when the start window ends} 1740 45 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M_en_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=p16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=p17 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 20 290 0 1 {name=p18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 260 0 1 {name=p19 sig_type=std_logic lab=VDD}
T {enable inverter} 60 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=M_en_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=p20 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 260 0 0 {name=p21 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 440 290 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 260 0 1 {name=p23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M_dly_src w=0.15u l=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=p24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=p25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 290 0 1 {name=p26 sig_type=std_logic lab=dly}
C {lab_pin.sym} 860 260 0 1 {name=p27 sig_type=std_logic lab=VDD}
T {about 3 nA from vbp charges C_dly} 900 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=M_dly_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=p28 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1240 260 0 0 {name=p29 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1280 290 0 1 {name=p30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 260 0 1 {name=p31 sig_type=std_logic lab=VSS}
T {clears the delay while disabled} 1320 305 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=p32 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1680 290 0 1 {name=p33 sig_type=std_logic lab=VSS}
T {1.35 pF, about 0.2 ms to the inverter threshold} 1740 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=M_rel_p w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=p34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 260 0 0 {name=p35 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2120 290 0 1 {name=p36 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 260 0 1 {name=p37 sig_type=std_logic lab=VDD}
T {long channel limits the crowbar current on the slow dly ramp} 2160 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=M_rel_n w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=p38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2500 260 0 0 {name=p39 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2540 290 0 1 {name=p40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 260 0 1 {name=p41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 260 0 0 {name=M_relb_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2960 230 0 1 {name=p42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 260 0 0 {name=p43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2960 290 0 1 {name=p44 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 2960 260 0 1 {name=p45 sig_type=std_logic lab=VDD}
T {hold_b is low while disabled and during the start window} 3000 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 260 0 0 {name=M_relb_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 230 0 1 {name=p46 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 3340 260 0 0 {name=p47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3380 290 0 1 {name=p48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 260 0 1 {name=p49 sig_type=std_logic lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M_src_pk w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=p50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=p51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 550 0 1 {name=p52 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 20 520 0 1 {name=p53 sig_type=std_logic lab=VDD}
T {about 1.6 nA, ripple I T / C_hold_pk of about 20 mV} 60 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=M_pk w=4u l=2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=p54 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 400 520 0 0 {name=p55 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 440 550 0 1 {name=p56 sig_type=std_logic lab=pk_drain}
C {lab_pin.sym} 440 520 0 1 {name=p57 sig_type=std_logic lab=vpk}
T {peak follower, four 1 um fingers, well on its source} 480 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M_pk_on w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=p58 sig_type=std_logic lab=pk_drain}
C {lab_pin.sym} 820 520 0 0 {name=p59 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 860 550 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=p61 sig_type=std_logic lab=VSS}
T {opens the follower while vpk is held high} 900 565 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 520 0 0 {name=C_hold_pk model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=p62 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1260 550 0 1 {name=p63 sig_type=std_logic lab=VSS}
T {2.65 pF hold capacitor} 1320 565 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=M_pre_pk w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=p64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 520 0 0 {name=p65 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1700 550 0 1 {name=p66 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1700 520 0 1 {name=p67 sig_type=std_logic lab=VDD}
T {no-signal preset of vpk} 1740 565 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M_lp_in w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=p68 sig_type=std_logic lab=lp_mid}
C {lab_pin.sym} -20 780 0 0 {name=p69 sig_type=std_logic lab=lp_mid}
C {lab_pin.sym} 20 810 0 1 {name=p70 sig_type=std_logic lab=XIN}
C {lab_pin.sym} 20 780 0 1 {name=p71 sig_type=std_logic lab=lp_mid}
T {pseudo-resistor pair, a few Gohm at tt; short and wide so that its leakage beats the switches'} 60 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=M_lp_out w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=p72 sig_type=std_logic lab=lp_mid}
C {lab_pin.sym} 400 780 0 0 {name=p73 sig_type=std_logic lab=lp_mid}
C {lab_pin.sym} 440 810 0 1 {name=p74 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 440 780 0 1 {name=p75 sig_type=std_logic lab=lp_mid}
C {sg13g2_pr/cap_cmim.sym} 840 780 0 0 {name=C_lp model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=p76 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 840 810 0 1 {name=p77 sig_type=std_logic lab=VSS}
T {0.3 pF low-pass capacitor} 900 825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=M_lp_set w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=p78 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 1240 780 0 0 {name=p79 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1280 810 0 1 {name=p80 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 780 0 1 {name=p81 sig_type=std_logic lab=VSS}
T {sets xlp to vbn, which equals the XIN bias level, because the pair alone takes tens of ms} 1320 825 0 0 0.18 0.18 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M_src_th w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=p82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=p83 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 1070 0 1 {name=p84 sig_type=std_logic lab=vth}
C {lab_pin.sym} 20 1040 0 1 {name=p85 sig_type=std_logic lab=VDD}
T {same source as M_src_pk} 60 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=M_rep w=6u l=2u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=p86 sig_type=std_logic lab=vth}
C {lab_pin.sym} 400 1040 0 0 {name=p87 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 440 1070 0 1 {name=p88 sig_type=std_logic lab=th_drain}
C {lab_pin.sym} 440 1040 0 1 {name=p89 sig_type=std_logic lab=vth}
T {replica, six fingers of the same size as those of M_pk} 480 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M_rep_on w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=p90 sig_type=std_logic lab=th_drain}
C {lab_pin.sym} 820 1040 0 0 {name=p91 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 860 1070 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1040 0 1 {name=p93 sig_type=std_logic lab=VSS}
T {no current while disabled} 900 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 1040 0 0 {name=C_hold_th model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {lab_pin.sym} 1260 1010 0 1 {name=p94 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1260 1070 0 1 {name=p95 sig_type=std_logic lab=VSS}
T {equal to C_hold_pk, so that comparator kickback is common mode} 1320 1085 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=M_pre_th w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 1040 0 0 {name=p97 sig_type=std_logic lab=en_i}
C {lab_pin.sym} 1700 1070 0 1 {name=p98 sig_type=std_logic lab=vth}
C {lab_pin.sym} 1700 1040 0 1 {name=p99 sig_type=std_logic lab=VDD}
