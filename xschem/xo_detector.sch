v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 100 40 0 1 {name=p0 lab=VDD}
C {iopin.sym} 100 320 0 1 {name=p1 lab=VSS}
C {iopin.sym} 1300 520 0 1 {name=p2 lab=XIN}
C {ipin.sym} 100 -40 0 0 {name=p3 lab=vbp}
C {ipin.sym} 3240 480 0 1 {name=p4 lab=vbn}
C {ipin.sym} 100 180 0 0 {name=p5 lab=en_i}
C {opin.sym} 2300 300 0 0 {name=p6 lab=vpk}
C {opin.sym} 4400 300 0 0 {name=p7 lab=vth}
C {capa.sym} 1480 580 0 0 {name=Cw_xin value=5f m=1}
C {capa.sym} 2220 370 0 0 {name=Cw_vpk value=5f m=1}
C {capa.sym} 4320 370 0 0 {name=Cw_vth value=5f m=1}
C {capa.sym} 3320 400 0 0 {name=Cw_xlp value=2f m=1}
C {capa.sym} 2780 130 2 0 {name=Cw_tail value=1f m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M_en_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M_en_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=M_dly_src w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 260 0 0 {name=M_dly_clr w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 240 0 0 {name=C_dly model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 100 0 0 {name=M_rel_p w=0.15u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 260 0 0 {name=M_rel_n w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 100 0 0 {name=M_relb_p w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 260 0 0 {name=M_relb_n w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=M_src_pk w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 100 0 0 {name=M_bst_pk w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 230 0 1 {name=M_bsw_pk w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 380 0 0 {name=M_pk w=0.3u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1880 370 0 0 {name=C_hold_pk model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 370 0 0 {name=M_clr_pk w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 100 0 0 {name=M_tail w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 260 0 0 {name=M_in_xin w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 260 0 1 {name=M_in_xlp w=0.5u l=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 420 0 1 {name=M_ld w=0.15u l=75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 420 0 0 {name=M_lo w=0.15u l=75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 200 0 1 {name=M_tail_clr w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2980 410 0 0 {name=C_lp model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 410 0 0 {name=M_lp_set w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 100 0 0 {name=M_src_th w=0.15u l=80u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 100 0 0 {name=M_bst_th w=0.15u l=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 230 0 1 {name=M_bsw_th w=0.3u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 380 0 0 {name=M_rep w=8u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3980 370 0 0 {name=C_hold_th model=cap_cmim w=42u l=42u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 370 0 0 {name=M_clr_th w=0.15u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 100 -400 0 0 0.25 0.25 {}
T {vpk holds the negative peak of XIN through M_pk, vth follows the tracked XIN level xlp through M_rep.} 100 -360 0 0 0.25 0.25 {}
T {M_pk runs at about 130 times the current density of M_rep, so vth sits about 0.15 V below vpk at zero signal. The peak follower's conduction shift adds the rest, and the trip comes near 0.23 V of XIN amplitude. Both terms scale with n UT, so the threshold rises with temperature and does not depend on the resistor corner.} 100 -320 0 0 0.25 0.25 {}
T {During the start window both followers get 5 times their current, so vpk tracks XIN and vth tracks xlp instead of holding. At the end of the window only the extra current stops, so vpk is released from about 70 mV above its no-signal level and no switch touches XIN.} 100 -280 0 0 0.25 0.25 {}
T {xlp is driven by a slew-limited follower of XIN, so it sits at the median of XIN at any amplitude and every node has a driven path.} 100 -240 0 0 0.25 0.25 {}
T {enable inverter} 150 -10 0 0 0.18 0.18 {}
T {same source as M_src_pk,
charges C_dly} 500 -10 0 0 0.18 0.18 {}
T {clears the delay while disabled;
long, so that its leakage at ff 70 C
stays well below the charging
current} 380 350 0 0 0.18 0.18 {}
T {1.35 pF, about 0.33 ms to the
inverter threshold} 600 300 0 0 0.18 0.18 {}
T {long channel limits the
crowbar current on the slow
dly ramp} 760 -10 0 0 0.18 0.18 {}
T {hold_b is low while
disabled and during the
start window} 1000 -10 0 0 0.18 0.18 {}
T {wire load estimate} 1500 620 0 0 0.18 0.18 {}
T {1/533 of the reference PMOS unit,
about 1.6 nA; hold ripple I T / C
near 20 mV} 1510 50 0 0 0.18 0.18 {}
T {4 times M_src_pk, charges vpk
within the window} 1830 50 0 0 0.18 0.18 {}
T {boost switch; the source stays on
its gate line, so vbp never sees a
switch} 1800 190 0 0 0.18 0.18 {}
T {peak follower, long and narrow for a
high current density; 3 um2 keeps its
share of the mismatch near 1 mV} 1510 370 0 0 0.18 0.18 {}
T {2.65 pF hold capacitor} 1860 420 0 0 0.18 0.18 {}
T {holds vpk at VSS while
disabled; long for low leakage} 2080 420 0 0 0.18 0.18 {}
T {wire load estimate} 2240 420 0 0 0.18 0.18 {}
T {same source as M_src_pk} 3610 50 0 0 0.18 0.18 {}
T {same boost as M_bst_pk} 3930 50 0 0 0.18 0.18 {}
T {replica follower, wide and short for a
low current density} 3610 370 0 0 0.18 0.18 {}
T {equal to C_hold_pk, so that
comparator kickback is
common mode} 3960 420 0 0 0.18 0.18 {}
T {same as M_clr_pk} 4180 420 0 0 0.18 0.18 {}
T {wire load estimate} 4340 420 0 0 0.18 0.18 {}
T {4 times M_src_pk; a lower tail current
leaves the mirror diode below 4 UT at ff
70 C, which skews the slew and pulls xlp
down} 2220 50 0 0 0.18 0.18 {}
T {input pair, 2 um2 each for
about 2 mV of offset} 2240 240 0 0 0.18 0.18 {}
T {mirror, narrow and long enough to keep
its diode above 4 UT at ff 70 C, because
its mismatch skews the slew and moves
xlp by about A pi delta / 4 at amplitude
A} 2460 490 0 0 0.18 0.18 {}
T {holds the tail at
VSS while disabled} 2920 190 0 0 0.18 0.18 {}
T {wire load estimate} 2820 60 0 0 0.18 0.18 {}
T {2.65 pF
tracking
capacitor} 2995 460 0 0 0.18 0.18 {}
T {sets xlp to vbn, the no-signal XIN
level, while disabled and during the
window} 3200 520 0 0 0.18 0.18 {}
T {wire load estimate} 3340 450 0 0 0.18 0.18 {}
N 100 -40 3800 -40 {}
N 180 100 180 260 {}
N 220 130 220 230 {}
N 220 100 220 70 {}
N 220 70 220 40 {}
N 220 40 100 40 {}
N 220 260 220 290 {}
N 220 290 220 320 {}
N 220 320 100 320 {}
N 100 180 180 180 {}
N 220 180 300 180 {}
N 300 180 300 960 {}
N 300 960 4120 960 {}
N 300 260 440 260 {}
N 480 100 480 70 {}
N 480 70 480 50 {}
N 440 -40 440 100 {}
N 480 260 480 290 {}
N 480 290 480 310 {}
N 480 130 480 230 {}
N 480 180 640 180 {}
N 640 180 800 180 {}
N 640 180 640 210 {}
N 800 100 800 260 {}
N 840 130 840 230 {}
N 840 100 840 70 {}
N 840 70 840 50 {}
N 840 260 840 290 {}
N 840 290 840 310 {}
N 840 180 1040 180 {}
N 1040 100 1040 260 {}
N 1080 130 1080 230 {}
N 1080 100 1080 70 {}
N 1080 70 1080 50 {}
N 1080 260 1080 290 {}
N 1080 290 1080 310 {}
N 1040 260 1040 920 {}
N 1040 920 3140 920 {}
N 1080 180 1180 180 {}
N 1180 180 1180 -80 {}
N 1180 -80 3880 -80 {}
N 1300 520 2440 520 {}
N 1480 520 1480 550 {}
N 1420 100 1420 70 {}
N 1420 70 1420 50 {}
N 1380 -40 1380 100 {}
N 1740 100 1740 70 {}
N 1740 70 1740 50 {}
N 1700 -40 1700 100 {}
N 1740 130 1740 200 {}
N 1780 -80 1780 230 {}
N 1420 380 1420 350 {}
N 1420 130 1420 350 {}
N 1740 260 1740 300 {}
N 1740 300 1420 300 {}
N 1740 300 2300 300 {}
N 1880 300 1880 340 {}
N 2060 370 2060 400 {}
N 2060 400 2060 420 {}
N 2060 300 2060 340 {}
N 2020 370 2020 960 {}
N 2220 300 2220 340 {}
N 3520 100 3520 70 {}
N 3520 70 3520 50 {}
N 3480 -40 3480 100 {}
N 3840 100 3840 70 {}
N 3840 70 3840 50 {}
N 3800 -40 3800 100 {}
N 3840 130 3840 200 {}
N 3880 -80 3880 230 {}
N 3520 380 3520 350 {}
N 3520 130 3520 350 {}
N 3840 260 3840 300 {}
N 3840 300 3520 300 {}
N 3840 300 4400 300 {}
N 3980 300 3980 340 {}
N 4160 370 4160 400 {}
N 4160 400 4160 420 {}
N 4160 300 4160 340 {}
N 4120 370 4120 960 {}
N 4320 300 4320 340 {}
N 1380 380 1380 520 {}
N 2600 100 2600 70 {}
N 2600 70 2600 50 {}
N 2560 -40 2560 100 {}
N 2500 260 2500 230 {}
N 2700 260 2700 230 {}
N 2500 230 2500 200 {}
N 2500 200 2700 200 {}
N 2700 200 2700 230 {}
N 2600 130 2600 200 {}
N 2440 520 2440 260 {}
N 2440 260 2460 260 {}
N 2500 420 2500 450 {}
N 2500 450 2500 470 {}
N 2700 420 2700 450 {}
N 2700 450 2700 470 {}
N 2540 420 2660 420 {}
N 2600 420 2600 340 {}
N 2600 340 2500 340 {}
N 2500 290 2500 390 {}
N 2700 290 2700 390 {}
N 2740 260 2780 260 {}
N 2780 260 2780 340 {}
N 2780 340 2700 340 {}
N 2780 340 3440 340 {}
N 3440 340 3440 380 {}
N 3440 380 3480 380 {}
N 2600 170 2860 170 {}
N 2860 200 2860 230 {}
N 2860 230 2860 250 {}
N 2900 200 2900 960 {}
N 2780 160 2780 170 {}
N 2980 340 2980 380 {}
N 3180 340 3180 380 {}
N 3140 410 3140 920 {}
N 3180 440 3180 480 {}
N 3180 480 3240 480 {}
N 3320 340 3320 370 {}
C {lab_wire.sym} 280 180 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 480 50 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 310 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 270 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 780 180 0 0 {name=l5 sig_type=std_logic lab=dly}
C {lab_pin.sym} 840 50 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 310 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1020 180 0 0 {name=l8 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1080 50 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 310 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1160 180 0 0 {name=l11 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1480 610 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 50 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 50 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 230 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1740 170 0 1 {name=l16 sig_type=std_logic lab=bst_pk}
C {lab_pin.sym} 1420 410 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 400 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 420 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3520 50 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 50 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3840 230 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 3840 170 0 1 {name=l24 sig_type=std_logic lab=bst_th}
C {lab_pin.sym} 3520 410 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 400 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 420 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 50 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2600 160 0 0 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2500 470 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 470 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2500 320 0 0 {name=l33 sig_type=std_logic lab=ota_d}
C {lab_wire.sym} 2940 340 0 0 {name=l34 sig_type=std_logic lab=xlp}
C {lab_pin.sym} 2860 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 440 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 410 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 430 0 1 {name=l39 sig_type=std_logic lab=VSS}
