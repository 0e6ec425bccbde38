proc + {a b} {expr {$a + $b}}
set yi -80    ;# en_i line
set yp -40    ;# vbph line
set ye 640    ;# en_b line
set yn 680    ;# vbnh line
set yh 720    ;# hold line
set xd 1120   ;# release delay
set xr 1760   ;# replica stack
set xs 3940   ;# preset switch
set x1 4180   ;# stage 1
set x2 5140   ;# stage 2
set xo 6020   ;# driver
header 100 -360

# ENABLE
port en_i {100 300}
port VDD {100 170} 1
port VSS {100 430} 1
dev M_en_p 200 220
dev M_en_n 200 380
wire M_en_p.G M_en_n.G
wire M_en_p.D M_en_n.D
wire M_en_p.B M_en_p.S {220 170} {100 170}
wire M_en_n.B M_en_n.S {220 430} {100 430}
wire {100 300} {180 300}
wire {140 300} [list 140 $yi] [list [+ $x2 680] $yi]
wire {220 300} {300 300} [list 300 $ye] [list [+ $x1 680] $ye]
name en_b {280 300}
note M_en_p 120 110 20

# LOCAL BIAS LINES
port vbp {380 220}
dev M_lbn_src 480 220
supply M_lbn_src VDD
wire {380 220} M_lbn_src.G
dev M_lbn_dio 480 380
supply M_lbn_dio VSS
wire M_lbn_src.D M_lbn_dio.D
wire {500 300} {460 300} M_lbn_dio.G [list 460 $yn] [list [+ $x2 -20] $yn]
dev M_lbn_off 600 500 0 1
supply M_lbn_off VSS
wire {500 300} {580 300} M_lbn_off.D
wire [list 620 $ye] M_lbn_off.G
name vbnh {560 300}
port vbn {660 380}
dev M_lbp_dio 760 220
supply M_lbp_dio VDD
dev M_lbp_snk 760 380
supply M_lbp_snk VSS
wire {660 380} M_lbp_snk.G
wire M_lbp_dio.D M_lbp_snk.D
wire {780 300} {740 300} M_lbp_dio.G
dev M_lbp_off 900 220
supply M_lbp_off VDD
wire [list 880 $yi] M_lbp_off.G
wire {780 300} {960 300} [list 960 $yp] [list [+ $x2 -20] $yp]
wire M_lbp_off.D {920 300}
name vbph {860 300}
note M_lbn_src 400 110 24
note M_lbn_dio 400 450 20
note M_lbn_off 630 560 20
note M_lbp_dio 680 110 20
note M_lbp_snk 690 450 20

# RELEASE DELAY
dev M_dly_src $xd 220
supply M_dly_src VDD
wire [list [+ $xd -20] $yp] M_dly_src.G
dev M_dly_clr $xd 380
supply M_dly_clr VSS
wire [list [+ $xd -20] $ye] M_dly_clr.G
wire M_dly_src.D M_dly_clr.D
dev C_dly [+ $xd 260] 480
wire [list [+ $xd 20] 300] [list [+ $xd 380] 300]
wire [list [+ $xd 260] 300] C_dly.t
rail VSS C_dly.b
name dly [list [+ $xd 120] 300]
inverter M_rel_p M_rel_n [+ $xd 400] 220
wire [list [+ $xd 420] 300] [list [+ $xd 480] 300] [list [+ $xd 480] $yh] [list [+ $xs -20] $yh]
wire [list [+ $xs -20] $yh] [list [+ $xs 120] $yh]
port hold [list [+ $xs 120] $yh]
name hold [list [+ $xd 460] 300]
note M_dly_src [+ $xd 40] -10 26
note C_dly [+ $xd 280] 530 10
note M_rel_p [+ $xd 360] 110 32

# SELF-BIAS AND INPUT
dev M_rp_src $xr 100
supply M_rp_src VDD
wire [list [+ $xr -20] $yp] M_rp_src.G
dev M_rp $xr 220
rail VDD M_rp.B
dev M_rn $xr 380
rail VSS M_rn.B
dev M_rn_sink $xr 500
supply M_rn_sink VSS
wire [list [+ $xr -20] $yn] M_rn_sink.G
wire M_rp_src.D M_rp.S
name src_r [list [+ $xr 20] 160] 0 1
wire M_rn.S M_rn_sink.D
name sink_r [list [+ $xr 20] 440] 0 1
wire M_rp.D M_rn.D
wire M_rp.G M_rn.G
wire [list [+ $xr -20] 300] [list [+ $xr 20] 300] [list [+ $xr 220] 300] [list [+ $xr 220] 150] \
    [list [+ $xr 640] 150] [list [+ $xr 640] 600] [list [+ $xr 1180] 600]
name vrep [list [+ $xr 140] 300]
dev M_rep_off [+ $xr 200] 440
supply M_rep_off VSS
wire [list [+ $xr 220] 300] M_rep_off.D
wire [list [+ $xr 180] $ye] M_rep_off.G
dev M_rdp [+ $xr 400] 220 0 1
wire [list [+ $xr 380] 150] M_rdp.S M_rdp.B
dev M_irn [+ $xr 400] 500 0 1
supply M_irn VSS
wire M_irn.G [list [+ $xr 420] $yn]
wire M_rdp.D M_irn.D
wire [list [+ $xr 380] 280] [list [+ $xr 460] 280] [list [+ $xr 460] 220]
dev M_vgp_off [+ $xr 560] 420 0 1
supply M_vgp_off VSS
wire [list [+ $xr 380] 360] [list [+ $xr 540] 360] M_vgp_off.D
wire M_vgp_off.G [list [+ $xr 580] $ye]
name vgp [list [+ $xr 460] 360]
wire M_rdp.G [list [+ $xr 460] 220] [list [+ $xr 460] 60] [list [+ $xr 1940] 60] [list [+ $xr 1940] 220]
# NMOS half of the input bias: M_rdn's diode on vrep, fed by a copy of M_irn's current
dev M_isp [+ $xr 760] 220
supply M_isp VDD
dev M_rdn [+ $xr 760] 380
rail VSS M_rdn.B
wire M_isp.D M_rdn.D
wire M_rdn.G [list [+ $xr 700] 380] [list [+ $xr 700] 300] [list [+ $xr 780] 300]
wire M_rdn.S [list [+ $xr 780] 600]
name vgn [list [+ $xr 860] 300]
dev M_vgn_off [+ $xr 940] 380
supply M_vgn_off VSS
wire [list [+ $xr 780] 300] [list [+ $xr 960] 300] M_vgn_off.D
wire M_vgn_off.G [list [+ $xr 920] $ye]
dev M_rnr [+ $xr 1160] 380
rail VSS M_rnr.B
wire [list [+ $xr 960] 300] [list [+ $xr 1100] 300] [list [+ $xr 1100] 380] M_rnr.G
wire M_rnr.S [list [+ $xr 1180] 600]
dev M_pd [+ $xr 1400] 220
supply M_pd VDD
dev M_irn2 [+ $xr 1400] 500
supply M_irn2 VSS
wire M_irn2.G [list [+ $xr 1380] $yn]
wire M_pd.D M_irn2.D
wire M_pd.G [list [+ $xr 1340] 220]
wire M_isp.G [list [+ $xr 700] 220] [list [+ $xr 700] 30] [list [+ $xr 1340] 30] [list [+ $xr 1340] 300] [list [+ $xr 1420] 300]
name vgd [list [+ $xr 1020] 30]
dev M_vgd_off [+ $xr 1560] 220 0 1
supply M_vgd_off VDD
wire [list [+ $xr 1580] $yi] M_vgd_off.G
wire M_vgd_off.D [list [+ $xr 1540] 300] [list [+ $xr 1420] 300]
# input coupling and the PMOS half
port XIN [list [+ $xr 1700] 300] 1
dev C_in [+ $xr 1800] 300 1 0
wire [list [+ $xr 1700] 300] C_in.b
dev M_rpr [+ $xr 1960] 220
wire M_rnr.D [list [+ $xr 1180] 120] [list [+ $xr 1980] 120] M_rpr.S M_rpr.B
name mid [list [+ $xr 1260] 120]
wire C_in.t [list [+ $xs 20] 300] [list [+ $x1 -20] 300]
wire M_rpr.D [list [+ $xr 1980] 300]
dev Cw_in1 [+ $xr 2080] 360
wire [list [+ $xr 2080] 300] Cw_in1.t
rail VSS Cw_in1.b
name in1 [list [+ $xr 2020] 300]
note M_rp_src [+ $xr -160] 10 30
note M_rdp [+ $xr 240] 40 40
note M_irn [+ $xr 300] 570 26
note M_isp [+ $xr 800] 150 26
note M_rdn [+ $xr 800] 440 24
note M_vgn_off [+ $xr 980] 440 16
note M_rnr [+ $xr 1200] 440 26
note M_pd [+ $xr 1440] 240 12
note M_irn2 [+ $xr 1440] 570 20
note M_vgd_off [+ $xr 1600] 150 16
note C_in [+ $xr 1720] 250 40
note M_rpr [+ $xr 2000] 150 30
note Cw_in1 [+ $xr 2100] 400

# PRESET
dev M_short $xs 330
rail VSS M_short.B
wire [list [+ $xs -20] $yh] M_short.G
wire M_short.S [list [+ $xs 20] 580] [list [+ $x1 80] 580] [list [+ $x1 80] 300]
note M_short [+ $xs 40] 420 20

# STAGE 1
dev M_src1 $x1 100
supply M_src1 VDD
wire [list [+ $x1 -20] $yp] M_src1.G
dev M_p1 $x1 220
rail VDD M_p1.B
dev M_n1 $x1 380
rail VSS M_n1.B
dev M_sink1 $x1 500
supply M_sink1 VSS
wire [list [+ $x1 -20] $yn] M_sink1.G
wire M_src1.D M_p1.S
name src1 [list [+ $x1 20] 160] 0 1
wire M_n1.S M_sink1.D
name sink1 [list [+ $x1 20] 440] 0 1
wire M_p1.G M_n1.G
wire M_p1.D M_n1.D
wire [list [+ $x1 20] 300] [list [+ $x2 -20] 300]
name out1 [list [+ $x1 240] 300]
dev C_out1 [+ $x1 460] 360
wire [list [+ $x1 460] 300] C_out1.t
rail VSS C_out1.b
dev Cw_out1 [+ $x1 580] 360
wire [list [+ $x1 580] 300] Cw_out1.t
rail VSS Cw_out1.b
dev M_out1_off [+ $x1 700] 420
supply M_out1_off VSS
wire [list [+ $x1 720] 300] M_out1_off.D
wire [list [+ $x1 680] $ye] M_out1_off.G
note M_src1 [+ $x1 120] 40 30
note M_p1 [+ $x1 120] 190 40
note C_out1 [+ $x1 480] 420 20
note Cw_out1 [+ $x1 600] 400 10
note M_out1_off [+ $x1 700] 500 30

# STAGE 2
dev M_src2 $x2 100
supply M_src2 VDD
wire [list [+ $x2 -20] $yp] M_src2.G
dev M_p2 $x2 220
rail VDD M_p2.B
dev M_n2 $x2 380
rail VSS M_n2.B
dev M_sink2 $x2 500
supply M_sink2 VSS
wire [list [+ $x2 -20] $yn] M_sink2.G
wire M_src2.D M_p2.S
name src2 [list [+ $x2 20] 160] 0 1
wire M_n2.S M_sink2.D
name sink2 [list [+ $x2 20] 440] 0 1
wire M_p2.G M_n2.G
wire M_p2.D M_n2.D
wire [list [+ $x2 20] 300] [list [+ $xo -20] 300]
name out2 [list [+ $x2 240] 300]
dev C_out2 [+ $x2 460] 360
wire [list [+ $x2 460] 300] C_out2.t
rail VSS C_out2.b
dev Cw_out2 [+ $x2 580] 360
wire [list [+ $x2 580] 300] Cw_out2.t
rail VSS Cw_out2.b
dev M_off [+ $x2 700] 180
supply M_off VDD
wire [list [+ $x2 680] $yi] M_off.G
wire M_off.D [list [+ $x2 720] 300]
note M_src2 [+ $x2 120] 40 40
note C_out2 [+ $x2 480] 420 20
note Cw_out2 [+ $x2 600] 400 10
note M_off [+ $x2 720] 250 24

# DRIVER
inverter M_buf1_p M_buf1_n $xo 220
dev Cw_out3 [+ $xo 120] 360
wire [list [+ $xo 20] 300] [list [+ $xo 220] 300]
wire [list [+ $xo 120] 300] Cw_out3.t
rail VSS Cw_out3.b
name out3 [list [+ $xo 80] 300]
inverter M_buf2_p M_buf2_n [+ $xo 240] 220
wire [list [+ $xo 260] 300] [list [+ $xo 460] 300]
name out4 [list [+ $xo 360] 300]
inverter M_drv_p M_drv_n [+ $xo 480] 220
wire [list [+ $xo 500] 300] [list [+ $xo 640] 300]
port CLK [list [+ $xo 640] 300]
note M_buf1_p [+ $xo -60] 90 24
note Cw_out3 [+ $xo 140] 400 10
note M_buf2_p [+ $xo 180] 90 24
note M_drv_p [+ $xo 420] 90 24
