v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 1260 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 1760 640 0 0 {name=p1 lab=VSS}
C {ipin.sym} 100 280 0 0 {name=p2 lab=EN}
C {opin.sym} 1960 250 0 0 {name=p3 lab=vbp}
C {opin.sym} 1960 300 0 0 {name=p4 lab=vbn}
C {opin.sym} 2960 -60 0 0 {name=p5 lab=en_i}
C {opin.sym} 2960 260 0 0 {name=p6 lab=bias_ok}
C {capa.sym} 1880 190 2 0 {name=Cw_vbp value=10f m=1}
C {capa.sym} 1760 360 0 0 {name=Cw_vbn value=10f m=1}
C {capa.sym} 680 300 0 0 {name=Cw_kick value=2f m=1}
C {capa.sym} 2300 300 0 0 {name=Cw_sense value=2f m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 360 0 0 {name=M_enb_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 200 0 0 {name=M_enb_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 360 0 0 {name=M_eni_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M_eni_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 380 0 1 {name=M_ref w=0.3u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 380 0 0 {name=M_k8 w=2.4u l=15u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1560 520 0 0 {name=R_deg w=0.5u l=2170u b=0 body=VSS model=rppd spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 100 0 1 {name=M_mir w=1u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 100 0 0 {name=M_dio w=1u l=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 100 0 0 {name=M_offp w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 420 0 0 {name=M_offn w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 120 0 0 {name=M_kick_set w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 920 150 2 0 {name=C_kick w=5u l=5u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 290 0 1 {name=M_kick_clr w=0.3u l=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 220 0 0 {name=M_inj w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=M_inj_en w=0.3u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 100 0 0 {name=M_ok_src w=0.3u l=13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 380 0 0 {name=M_ok_sink w=0.3u l=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 380 0 0 {name=M_ok_clr w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 320 0 0 {name=M_sen_n w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 160 0 0 {name=M_sen_p w=0.6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 380 0 0 {name=M_nor_a w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 380 0 1 {name=M_nor_b w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 40 0 1 {name=M_nor_c w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 160 0 0 {name=M_nor_d w=1.2u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1460 50 2 0 {name=C_vbp model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 540 0 0 {name=C_vbn model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
T {MOS junction areas and perimeters are left at 0, so the kit subcircuit computes them from w and ng.} 100 -300 0 0 0.25 0.25 {}
T {Unit mirror devices: PMOS w=1u l=8u from VDD with gate vbp, NMOS w=0.3u l=15u to VSS with gate vbn, 110 nA each.} 100 -260 0 0 0.25 0.25 {}
T {enable inverter} 140 100 0 0 0.18 0.18 {}
T {enable inverter, l=0.5u
for low leakage} 140 460 0 0 0.18 0.18 {}
T {en_i driver} 360 100 0 0 0.18 0.18 {}
T {en_i driver} 360 460 0 0 0.18 0.18 {}
T {presets kick high while
disabled} 620 30 0 0 0.18 0.18 {}
T {38 fF, lifts kick with
the supply on a ramp} 820 20 0 0 0.18 0.18 {}
T {unit copy, clears kick once
the loop runs} 700 400 0 0 0.18 0.18 {}
T {wire load
estimate} 560 360 0 0 0.18 0.18 {}
T {injector, pulls vbp
toward vbn} 1190 205 0 0 0.18 0.18 {}
T {blocks the injector
while disabled} 1190 290 0 0 0.18 0.18 {}
T {PMOS unit, 110 nA;
long L for output
resistance} 1140 30 0 0 0.18 0.18 {}
T {PMOS unit, diode that defines vbp} 1320 240 0 0 0.18 0.18 {}
T {reference NMOS (unit),
W/L sets gm/I near 10 /V
at 110 nA} 1100 420 0 0 0.18 0.18 {}
T {K = 8 copies of the unit, one
per finger} 1400 400 0 0 0.18 0.18 {}
T {rppd 1.12 Mohm (about 4,300 squares),
sets gm_ref near 1.1 uS} 1600 585 0 0 0.18 0.18 {}
T {1.35 pF to VDD, keeps the CLK edges'
kick on vbp below 2 mV} 1480 -50 0 0 0.18 0.18 {}
T {1.35 pF to VSS, keeps the CLK edges'
kick on vbn below 2 mV} 1300 680 0 0 0.18 0.18 {}
T {wire load estimate} 1780 400 0 0 0.18 0.18 {}
T {pulls vbp to VDD
while disabled} 1700 160 0 0 0.18 0.18 {}
T {pulls vbn to VSS while
disabled} 1000 490 0 0 0.18 0.18 {}
T {wire load estimate} 1900 130 0 0 0.18 0.18 {}
T {about 0.18 of I_ref} 2100 140 0 0 0.18 0.18 {}
T {half unit with its source on deg, so it sinks
about I_ref/2 at low current and I_ref/16 once
I_ref R is up} 1800 480 0 0 0.18 0.18 {}
T {clears sense while
disabled} 2240 460 0 0 0.18 0.18 {}
T {wire load estimate} 2310 350 0 0 0.18 0.18 {}
T {sense inverter} 2440 60 0 0 0.18 0.18 {}
T {sense inverter} 2440 420 0 0 0.18 0.18 {}
T {NOR of sense_n and
en_b} 2640 450 0 0 0.18 0.18 {}
T {NOR} 2900 430 0 0 0.18 0.18 {}
T {NOR, series PMOS twice as wide} 2680 -30 0 0 0.18 0.18 {}
T {NOR} 2710 160 0 0 0.18 0.18 {}
N 200 200 200 360 {}
N 240 230 240 330 {}
N 240 200 240 170 {}
N 240 170 240 150 {}
N 240 360 240 390 {}
N 240 390 240 410 {}
N 100 280 200 280 {}
N 400 200 400 360 {}
N 440 230 440 330 {}
N 440 200 440 170 {}
N 440 170 440 150 {}
N 440 360 440 390 {}
N 440 390 440 410 {}
N 240 280 400 280 {}
N 400 360 400 720 {}
N 400 720 2880 720 {}
N 440 280 500 280 {}
N 500 280 500 -60 {}
N 500 -60 2960 -60 {}
N 820 120 820 90 {}
N 820 90 820 70 {}
N 780 -60 780 120 {}
N 820 290 820 320 {}
N 820 320 820 340 {}
N 820 150 820 260 {}
N 920 180 920 220 {}
N 820 220 920 220 {}
N 920 220 1060 220 {}
N 1100 250 1100 270 {}
N 1040 -60 1040 300 {}
N 1040 300 1060 300 {}
N 1100 330 1100 340 {}
N 1100 190 1100 180 {}
N 1100 340 880 340 {}
N 880 340 880 290 {}
N 880 290 860 290 {}
N 680 220 820 220 {}
N 680 220 680 270 {}
N 1260 0 2080 0 {}
N 1300 0 1300 70 {}
N 1300 70 1300 100 {}
N 1560 0 1560 70 {}
N 1560 70 1560 100 {}
N 1340 100 1520 100 {}
N 1480 100 1480 160 {}
N 1480 160 1560 160 {}
N 1340 380 1520 380 {}
N 1380 380 1380 300 {}
N 1380 300 1300 300 {}
N 1300 130 1300 350 {}
N 1560 130 1560 350 {}
N 1560 410 1560 490 {}
N 1300 380 1300 410 {}
N 1300 410 1300 640 {}
N 1560 550 1560 640 {}
N 1300 640 1760 640 {}
N 1400 100 1400 180 {}
N 1400 180 1100 180 {}
N 1300 340 1100 340 {}
N 1420 380 1420 300 {}
N 1420 300 1960 300 {}
N 1560 250 1960 250 {}
N 1460 80 1460 100 {}
N 1460 0 1460 20 {}
N 1360 380 1360 510 {}
N 1360 570 1360 640 {}
N 1760 300 1760 330 {}
N 1680 0 1680 70 {}
N 1680 70 1680 100 {}
N 1640 -60 1640 100 {}
N 1680 130 1680 250 {}
N 980 420 980 450 {}
N 980 450 980 470 {}
N 980 390 980 340 {}
N 940 420 940 720 {}
N 1880 220 1880 250 {}
N 2080 0 2080 70 {}
N 2080 70 2080 100 {}
N 2080 130 2080 350 {}
N 1560 450 2080 450 {}
N 2080 450 2080 410 {}
N 1920 250 1920 100 {}
N 1920 100 2040 100 {}
N 1900 300 1900 380 {}
N 1900 380 2040 380 {}
N 2220 380 2220 410 {}
N 2220 410 2220 430 {}
N 2180 380 2180 720 {}
N 2080 240 2220 240 {}
N 2220 240 2220 350 {}
N 2220 240 2380 240 {}
N 2300 240 2300 270 {}
N 2380 160 2380 320 {}
N 2420 190 2420 290 {}
N 2420 160 2420 130 {}
N 2420 130 2420 110 {}
N 2420 320 2420 350 {}
N 2420 350 2420 370 {}
N 2420 240 2580 240 {}
N 2620 40 2620 10 {}
N 2620 10 2620 -10 {}
N 2620 70 2620 130 {}
N 2620 380 2620 410 {}
N 2620 410 2620 430 {}
N 2820 380 2820 410 {}
N 2820 410 2820 430 {}
N 2580 160 2580 380 {}
N 2620 190 2620 350 {}
N 2620 300 2820 300 {}
N 2820 300 2820 350 {}
N 2660 40 2880 40 {}
N 2880 40 2880 720 {}
N 2860 380 2880 380 {}
N 2820 300 2820 260 {}
N 2820 260 2960 260 {}
C {lab_pin.sym} 240 150 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 410 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 150 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 410 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 280 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 820 70 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 120 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 340 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 220 0 0 {name=l9 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1100 220 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1100 260 0 1 {name=l12 sig_type=std_logic lab=inj}
C {lab_pin.sym} 680 330 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 380 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 450 0 1 {name=l15 sig_type=std_logic lab=deg}
C {lab_pin.sym} 1760 390 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 470 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2080 380 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 430 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2300 240 0 0 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2300 330 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 110 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 370 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2520 240 0 0 {name=l25 sig_type=std_logic lab=sense_n}
C {lab_pin.sym} 2620 -10 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 160 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 2620 110 0 1 {name=l28 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 2620 430 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 430 0 0 {name=l30 sig_type=std_logic lab=VSS}
