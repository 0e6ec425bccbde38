proc + {a b} {expr {$a + $b}}
set ye -60    ;# en_i line, above the rail
set yb 720    ;# en_b line, below the core
header 100 -300

# ENABLE
port EN {100 280}
inverter M_enb_p M_enb_n 220 200
wire {100 280} {200 280}
inverter M_eni_p M_eni_n 420 200
wire {240 280} {400 280}
name en_b {300 280}
wire M_eni_n.G [list 400 $yb] [list 2880 $yb]
wire {440 280} {500 280} [list 500 $ye] [list 2960 $ye]
port en_i [list 2960 $ye]
note M_enb_p 140 100 26
note M_enb_n 140 460 26
note M_eni_p 360 100 26
note M_eni_n 360 460 26

# START-UP
dev M_kick_set 800 120
supply M_kick_set VDD
wire [list 780 $ye] M_kick_set.G
dev C_kick 920 150 2 0
rail VDD C_kick.b right
dev M_kick_clr 840 290 0 1
supply M_kick_clr VSS
wire M_kick_set.D M_kick_clr.D
wire C_kick.t {920 220}
wire {820 220} {920 220} {1060 220}
name kick {1000 220}
dev M_inj 1080 220
rail VSS M_inj.B
dev M_inj_en 1080 300
rail VSS M_inj_en.B
wire M_inj.S M_inj_en.D
name inj {1100 260} 0 1
wire [list 1040 $ye] {1040 300} M_inj_en.G
wire M_inj_en.S {1100 340}
wire M_inj.D {1100 180}
wire {1100 340} {880 340} {880 290} M_kick_clr.G
dev Cw_kick 680 300
wire {680 220} {820 220}
wire {680 220} Cw_kick.t
rail VSS Cw_kick.b left
note M_kick_set 620 30 28
note C_kick 820 20 24
note M_kick_clr 700 400 28
note Cw_kick 560 360 12
note M_inj 1190 205 22
note M_inj_en 1190 290 22

# REFERENCE
port VDD {1260 0} 1
wire {1260 0} {2080 0}
dev M_mir 1320 100 0 1
wire {1300 0} M_mir.S M_mir.B
dev M_dio 1540 100
wire {1560 0} M_dio.S M_dio.B
wire M_mir.G M_dio.G
wire {1480 100} {1480 160} {1560 160}
dev M_ref 1320 380 0 1
dev M_k8 1540 380
rail VSS M_k8.B
wire M_ref.G M_k8.G
wire {1380 380} {1380 300} {1300 300}
wire M_mir.D M_ref.D
wire M_dio.D M_k8.D
dev R_deg 1560 520
wire M_k8.S R_deg.t
name deg {1560 450} 0 1
wire M_ref.B M_ref.S {1300 640}
wire R_deg.b {1560 640}
wire {1300 640} {1760 640}
port VSS {1760 640}
wire {1400 100} {1400 180} {1100 180}
wire {1300 340} {1100 340}
wire {1420 380} {1420 300} {1960 300}
wire {1560 250} {1960 250}
port vbp {1960 250}
port vbn {1960 300}
dev C_vbp 1460 50 2 0
wire C_vbp.t {1460 100}
wire {1460 0} C_vbp.b
dev C_vbn 1360 540
wire {1360 380} C_vbn.t
wire C_vbn.b {1360 640}
dev Cw_vbn 1760 360
wire {1760 300} Cw_vbn.t
rail VSS Cw_vbn.b
note M_mir 1140 30 22
note M_dio 1320 240 50
note M_ref 1100 420 24
note M_k8 1400 400 30
note R_deg 1600 585 40
note C_vbp 1480 -50 40
note C_vbn 1300 680 40
note Cw_vbn 1780 400

# DISABLE
dev M_offp 1660 100
wire {1680 0} M_offp.S M_offp.B
wire [list 1640 $ye] M_offp.G
wire M_offp.D {1680 250}
dev M_offn 960 420
supply M_offn VSS
wire M_offn.D {980 340}
wire M_offn.G [list 940 $yb]
dev Cw_vbp 1880 190 2 0
wire Cw_vbp.t {1880 250}
rail VSS Cw_vbp.b right
note M_offp 1700 160 18
note M_offn 1000 490 22
note Cw_vbp 1900 130

# BIAS GOOD
dev M_ok_src 2060 100
wire {2080 0} M_ok_src.S M_ok_src.B
dev M_ok_sink 2060 380
rail VSS M_ok_sink.B
wire M_ok_src.D M_ok_sink.D
wire {1560 450} {2080 450} M_ok_sink.S
wire {1920 250} {1920 100} M_ok_src.G
wire {1900 300} {1900 380} M_ok_sink.G
dev M_ok_clr 2200 380
supply M_ok_clr VSS
wire M_ok_clr.G [list 2180 $yb]
wire {2080 240} {2220 240} M_ok_clr.D
wire {2220 240} {2380 240}
name sense {2300 240}
dev Cw_sense 2300 300
wire {2300 240} Cw_sense.t
rail VSS Cw_sense.b
inverter M_sen_p M_sen_n 2400 160
wire {2420 240} {2580 240}
name sense_n {2520 240}
dev M_nor_c 2640 40 0 1
supply M_nor_c VDD
dev M_nor_d 2600 160
rail VDD M_nor_d.B
wire M_nor_c.D M_nor_d.S
name nor_mid {2620 110} 0 1
dev M_nor_a 2600 380
supply M_nor_a VSS
dev M_nor_b 2840 380 0 1
supply M_nor_b VSS
wire M_nor_d.G M_nor_a.G
wire M_nor_d.D M_nor_a.D
wire {2620 300} {2820 300} M_nor_b.D
wire M_nor_c.G {2880 40} [list 2880 $yb]
wire M_nor_b.G {2880 380}
wire {2820 300} {2820 260} {2960 260}
port bias_ok {2960 260}
note M_ok_src 2100 140 24
note M_ok_sink 1800 480 50
note M_ok_clr 2240 460 20
note Cw_sense 2310 350
note M_sen_p 2440 60 20
note M_sen_n 2440 420 20
note M_nor_a 2640 450 20
note M_nor_b 2900 430 20
note M_nor_c 2680 -30 30
note M_nor_d 2710 160 20
