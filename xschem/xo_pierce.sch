v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1540 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 100 1110 0 1 {name=p1 lab=VSS}
C {iopin.sym} 1400 860 0 1 {name=p2 lab=XIN}
C {iopin.sym} 3400 560 0 0 {name=p3 lab=XOUT}
C {ipin.sym} 100 100 0 0 {name=p4 lab=vbp}
C {ipin.sym} 100 980 0 0 {name=p5 lab=en_i}
C {capa.sym} 1660 920 0 0 {name=Cw_xin value=20f m=1}
C {capa.sym} 3300 620 0 0 {name=Cw_xout value=20f m=1}
C {capa.sym} 1000 160 0 0 {name=Cw_vbp value=5f m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 860 0 0 {name=M_gain w=0.6u l=15u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 100 0 1 {name=M_src w=2u l=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 100 0 0 {name=M_rfb_src w=1u l=64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 560 0 0 {name=M_rfb_dio w=2.4u l=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 400 0 0 {name=M_rf_tail1 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 500 0 0 {name=M_rf_tail2 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 600 0 0 {name=M_rf_tail3 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 700 0 0 {name=M_rf_tail4 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2010 800 0 0 {name=M_rf_tail5 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 260 0 1 {name=M_rf_out w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M_rf_in w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 100 0 0 {name=M_rf_dio w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 100 0 1 {name=M_rf_mir w=0.3u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2360 990 0 1 {name=M_tail_off w=0.3u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=M_tmr_src w=0.3u l=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 620 1040 0 0 {name=C_timer w=32u l=32u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1060 0 0 {name=M_tmr_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1060 0 0 {name=M_w1_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=M_w1_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1060 0 0 {name=M_w2_n w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=M_w2_p w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1060 0 0 {name=M_gate_sink1 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1150 0 0 {name=M_gate_sink2 w=0.3u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1260 1250 0 0 {name=C_gate w=20u l=20u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 900 0 0 {name=M_gate_up w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 990 0 0 {name=M_pre_in w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 990 0 1 {name=M_pre_out w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1000 0 0 {name=M_pre_lift w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1480 0 0 {name=M_lift_sense_p w=0.3u l=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1640 0 0 {name=M_lift_sense_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1640 0 0 {name=M_gate_hold w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 1480 0 0 {name=M_lift_drv_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 1640 0 0 {name=M_lift_drv_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1060 0 0 {name=M_dis_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M_dis_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 990 0 0 {name=M_hold_in w=0.5u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1180 0 0 {name=M_hsrc_n w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1020 0 0 {name=M_hsrc_p w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 990 0 0 {name=M_hold_out w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 100 -260 0 0 0.25 0.25 {}
T {Rf is a tail-limited pair with a mirror into XIN, so its current stays within the tail current in both directions and the drain swing sets the amplitude.} 100 -220 0 0 0.25 0.25 {}
T {The preset switches are let go slowly: their resistance grows by e in 0.5 to 1.1 crystal cycles, so a crystal that still rings at enable leaves the pins' DC where the preset put it.} 100 -180 0 0 0.25 0.25 {}
T {unit width, eight unit lengths, so
one-eighth of a unit current} 1700 145 0 0 0.18 0.18 {}
T {eight tail units in
parallel} 1480 650 0 0 0.18 0.18 {}
T {mirror output into XIN, so Rf = 2 n Ut /
I_tail at DC} 1860 20 0 0 0.18 0.18 {}
T {mirror diode} 2350 110 0 0 0.18 0.18 {}
T {Rf pair, XIN side, diode on
the output. One unit only,
because at Vgs = 0 it still
leaks from the tail into XIN
at ff 70 C} 1910 190 0 0 0.18 0.18 {}
T {Rf pair, XOUT side, one tail
unit} 2300 280 0 0 0.18 0.18 {}
T {tail, five units in series,
1/40 of the diode, about
0.35 nA. It bounds the Rf
current both ways} 2140 370 0 0 0.18 0.18 {}
T {tail unit in series. A stack
keeps the ratio, a single
long device does not} 2140 480 0 0 0.18 0.18 {}
T {tail unit in series} 2140 590 0 0 0.18 0.18 {}
T {tail unit in series} 2140 690 0 0 0.18 0.18 {}
T {tail unit in series} 2140 790 0 0 0.18 0.18 {}
T {wire load estimate} 1680 960 0 0 0.18 0.18 {}
T {wire load estimate} 3320 660 0 0 0.18 0.18 {}
T {two PMOS units, 220 nA} 2520 160 0 0 0.18 0.18 {}
T {two reference units as fingers,
same current density, so gm = 2
gm_ref} 2420 790 0 0 0.18 0.18 {}
T {lifts hold_src while enabled} 1300 900 0 0 0.18 0.18 {}
T {grounds hold_src while
disabled} 1390 1240 0 0 0.18 0.18 {}
T {holds XIN at VSS while disabled. Its source is lifted to VDD
while enabled to keep its leakage into XIN in the pA range
at ff 70 C. l=2u, because it conducts from VDD once XIN
swings below VSS} 1500 1100 0 0 0.18 0.18 {}
T {grounds the tail while disabled. Its source rides
on hold_src, because at Vgs = 0 it would leak nA
into the tail at ff 70 C} 2040 1100 0 0 0.18 0.18 {}
T {preset switch, XIN half. In the window
both halves tie XIN to XOUT, so the
core sets both to its own Vgs} 2510 1100 0 0 0.18 0.18 {}
T {lifts the middle to VDD once both halves
are off, so they see a negative Vgs while
the pins swing} 2690 1100 0 0 0.18 0.18 {}
T {preset switch, XOUT
half} 2940 1020 0 0 0.18 0.18 {}
T {holds XOUT at VSS while
disabled} 3140 1060 0 0 0.18 0.18 {}
T {local inverter} 140 780 0 0 0.18 0.18 {}
T {local inverter of en_i} 140 1200 0 0 0.18 0.18 {}
T {charges the timer. Not l=64u: that
device, left in triode after the
window, stops the ff operating
point} 380 700 0 0 0.18 0.18 {}
T {empties the timer
while disabled} 460 1200 0 0 0.18 0.18 {}
T {1.5 pF, the window closes
28 to 65 us after enable,
pins settle within 21 us} 600 1110 0 0 0.18 0.18 {}
T {window threshold inverter} 700 820 0 0 0.18 0.18 {}
T {window threshold
inverter} 720 1200 0 0 0.18 0.18 {}
T {short channel} 920 820 0 0 0.18 0.18 {}
T {short channel,
sharpens the edge} 920 1200 0 0 0.18 0.18 {}
T {charges pre_gate in the window
and while disabled} 1060 790 0 0 0.18 0.18 {}
T {two Rf tail units in series,
about 0.9 nA at tt} 960 1240 0 0 0.18 0.18 {}
T {0.6 pF: pre_gate falls at 1.0, 1.6 and
2.6 V/ms (ss, tt, ff), so the switches'
resistance grows by e in 0.5 to 1.1
crystal cycles and a ringing crystal
leaves the pins' DC where it was} 1280 1250 0 0 0.18 0.18 {}
T {weak, so pre_off rises only below
the NMOS threshold, when both preset
halves are off} 2300 1430 0 0 0.18 0.18 {}
T {lift driver} 2700 1430 0 0 0.18 0.18 {}
T {holds pre_gate at VSS once the
switches are off, which gives the
enabled circuit one operating point.
Weaker than M_gate_up} 2200 1720 0 0 0.18 0.18 {}
T {wire load estimate} 1020 200 0 0 0.18 0.18 {}
N 1540 0 2700 0 {}
N 1600 0 1600 70 {}
N 1600 70 1600 100 {}
N 1600 560 1600 590 {}
N 1600 590 1600 610 {}
N 1600 130 1600 530 {}
N 1560 560 1560 480 {}
N 1560 480 1600 480 {}
N 1600 440 1990 440 {}
N 1820 0 1820 70 {}
N 1820 70 1820 100 {}
N 2240 0 2240 70 {}
N 2240 70 2240 100 {}
N 1860 100 2200 100 {}
N 2180 100 2180 170 {}
N 2180 170 2240 170 {}
N 1820 130 1820 230 {}
N 2240 130 2240 230 {}
N 1780 260 1780 180 {}
N 1780 180 1820 180 {}
N 1820 290 1820 330 {}
N 1820 330 2340 330 {}
N 2240 330 2240 290 {}
N 2030 330 2030 370 {}
N 2030 430 2030 470 {}
N 2030 530 2030 570 {}
N 2030 630 2030 670 {}
N 2030 730 2030 770 {}
N 2030 800 2030 830 {}
N 2030 830 2030 850 {}
N 1990 400 1990 800 {}
N 2700 0 2700 70 {}
N 2700 70 2700 100 {}
N 2700 860 2700 890 {}
N 2700 890 2700 910 {}
N 2700 130 2700 830 {}
N 2280 260 2700 260 {}
N 1400 860 2660 860 {}
N 1780 260 1780 860 {}
N 2700 560 3400 560 {}
N 1660 860 1660 890 {}
N 3300 560 3300 590 {}
N 1320 1020 1320 1180 {}
N 1360 1050 1360 1150 {}
N 1360 1020 1360 990 {}
N 1360 990 1360 970 {}
N 1360 1180 1360 1210 {}
N 1360 1210 1360 1230 {}
N 1520 860 1520 960 {}
N 1360 1070 1520 1070 {}
N 1520 1070 1520 1020 {}
N 1520 1070 2340 1070 {}
N 2340 1070 2340 1020 {}
N 2340 330 2340 960 {}
N 2540 860 2540 960 {}
N 2720 1000 2720 970 {}
N 2720 970 2720 950 {}
N 2880 560 2880 960 {}
N 2540 1020 2540 1070 {}
N 2540 1070 2880 1070 {}
N 2880 1070 2880 1020 {}
N 2720 1030 2720 1070 {}
N 3120 990 3120 1020 {}
N 3120 1020 3120 1040 {}
N 3120 560 3120 960 {}
N 180 900 180 1060 {}
N 220 930 220 1030 {}
N 220 900 220 870 {}
N 220 870 220 850 {}
N 220 1060 220 1090 {}
N 220 1090 220 1110 {}
N 220 1110 100 1110 {}
N 100 980 180 980 {}
N 220 980 280 980 {}
N 280 980 280 1400 {}
N 280 1400 3080 1400 {}
N 1480 990 1480 1400 {}
N 1320 1180 1320 1400 {}
N 2380 990 2380 1400 {}
N 3080 990 3080 1400 {}
N 480 900 480 870 {}
N 480 870 480 850 {}
N 480 1060 480 1090 {}
N 480 1090 480 1110 {}
N 480 930 480 1030 {}
N 440 1060 440 1400 {}
N 480 980 740 980 {}
N 620 980 620 1010 {}
N 740 900 740 1060 {}
N 780 930 780 1030 {}
N 780 900 780 870 {}
N 780 870 780 850 {}
N 780 1060 780 1090 {}
N 780 1090 780 1110 {}
N 780 980 940 980 {}
N 940 900 940 1060 {}
N 980 930 980 1030 {}
N 980 900 980 870 {}
N 980 870 980 850 {}
N 980 1060 980 1090 {}
N 980 1090 980 1110 {}
N 980 980 1140 980 {}
N 1140 900 1140 980 {}
N 1180 930 1180 1030 {}
N 1180 900 1180 870 {}
N 1180 870 1180 850 {}
N 1180 1090 1180 1120 {}
N 1180 1150 1180 1180 {}
N 1180 1180 1180 1200 {}
N 1180 980 1220 980 {}
N 1220 980 1220 1220 {}
N 1220 1220 1220 1360 {}
N 1220 1220 1260 1220 {}
N 1260 1280 1260 1300 {}
N 1220 1360 2920 1360 {}
N 2500 990 2500 1360 {}
N 2680 1000 2680 1330 {}
N 2540 1480 2540 1640 {}
N 2580 1510 2580 1610 {}
N 2580 1480 2580 1450 {}
N 2580 1450 2580 1430 {}
N 2580 1640 2580 1670 {}
N 2580 1670 2580 1690 {}
N 2500 1560 2540 1560 {}
N 2580 1560 2640 1560 {}
N 2640 1480 2640 1560 {}
N 2640 1560 2640 1640 {}
N 2680 1510 2680 1610 {}
N 2680 1480 2680 1450 {}
N 2680 1450 2680 1430 {}
N 2680 1640 2680 1670 {}
N 2680 1670 2680 1690 {}
N 2680 1560 2740 1560 {}
N 2420 1640 2420 1670 {}
N 2420 1670 2420 1690 {}
N 2920 990 2920 1360 {}
N 100 100 1560 100 {}
N 1460 100 1460 -60 {}
N 1460 -60 2800 -60 {}
N 2800 -60 2800 100 {}
N 2800 100 2740 100 {}
N 440 100 440 900 {}
N 1000 100 1000 130 {}
C {lab_pin.sym} 1600 610 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1970 440 0 0 {name=l2 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 1820 260 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2240 260 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2240 210 0 1 {name=l5 sig_type=std_logic lab=rf_mir}
C {lab_wire.sym} 1970 330 0 0 {name=l6 sig_type=std_logic lab=rf_tail}
C {lab_wire.sym} 2030 460 0 1 {name=l7 sig_type=std_logic lab=rf_t1}
C {lab_pin.sym} 2030 400 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2030 560 0 1 {name=l9 sig_type=std_logic lab=rf_t2}
C {lab_pin.sym} 2030 500 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2030 660 0 1 {name=l11 sig_type=std_logic lab=rf_t3}
C {lab_pin.sym} 2030 600 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2030 760 0 1 {name=l13 sig_type=std_logic lab=rf_t4}
C {lab_pin.sym} 2030 700 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2030 850 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2700 910 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 950 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 650 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 970 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 1230 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 990 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1640 1070 0 0 {name=l22 sig_type=std_logic lab=hold_src}
C {lab_pin.sym} 2340 990 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 990 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 950 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2880 990 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2640 1070 0 0 {name=l27 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 3120 1040 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 850 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 270 980 0 0 {name=l30 sig_type=std_logic lab=dis}
C {lab_pin.sym} 480 850 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 1110 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1070 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 720 980 0 0 {name=l34 sig_type=std_logic lab=timer}
C {lab_pin.sym} 780 850 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1110 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 920 980 0 0 {name=l37 sig_type=std_logic lab=win1}
C {lab_pin.sym} 980 850 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 1110 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1120 980 0 0 {name=l40 sig_type=std_logic lab=win2}
C {lab_pin.sym} 1180 850 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1200 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1060 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 1060 0 0 {name=l46 sig_type=std_logic lab=rf_bias}
C {lab_pin.sym} 1140 1150 0 0 {name=l47 sig_type=std_logic lab=rf_bias}
C {lab_wire.sym} 1180 1110 0 1 {name=l48 sig_type=std_logic lab=gate_sink}
C {lab_pin.sym} 1260 1300 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 1330 0 0 {name=l50 sig_type=std_logic lab=lift_gate}
C {lab_pin.sym} 2500 1560 0 0 {name=l51 sig_type=std_logic lab=pre_gate}
C {lab_wire.sym} 2610 1560 0 0 {name=l52 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 2580 1430 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 1690 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 1430 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 1690 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2740 1560 0 1 {name=l57 sig_type=std_logic lab=lift_gate}
C {lab_pin.sym} 2420 1610 0 1 {name=l58 sig_type=std_logic lab=pre_gate}
C {lab_pin.sym} 2380 1640 0 0 {name=l59 sig_type=std_logic lab=pre_off}
C {lab_pin.sym} 2420 1690 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1220 1360 0 0 {name=l43 sig_type=std_logic lab=pre_gate}
C {lab_pin.sym} 1000 190 0 1 {name=l44 sig_type=std_logic lab=VSS}
