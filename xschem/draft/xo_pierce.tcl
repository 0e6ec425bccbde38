# column positions
set xc 1400   ;# XIN pin
set xb 1600   ;# rf bias branch (device origin)
set xl 1820   ;# rf pair, XIN leg (column x = xl)
set xt 2030   ;# tail stack column
set xr 2240   ;# rf pair, rf_mir leg
set xd 2340   ;# rf_tail drop to M_tail_off
set xo 2700   ;# XOUT column (M_src, M_gain)
set yx 860    ;# XIN line
set yo 560    ;# XOUT line
set ys 990    ;# switch row
set yd 1400   ;# dis bus
set yw 1360   ;# win bus
proc + {a b} {expr {$a + $b}}

header 100 -260

# RAIL
port VDD [list [+ $xb -60] 0] 1
wire [list [+ $xb -60] 0] [list $xo 0]

# RF BIAS BRANCH
dev M_rfb_src [+ $xb -20] 100
wire [list $xb 0] M_rfb_src.S M_rfb_src.B
dev M_rfb_dio [+ $xb -20] 560
supply M_rfb_dio VSS
wire M_rfb_src.D M_rfb_dio.D
wire M_rfb_dio.G [list [+ $xb -40] 480] [list $xb 480]
wire [list $xb 440] [list [+ $xt -40] 440]
name rf_bias [list [+ $xt -60] 440]
note M_rfb_src [+ $xb 100] 145 34
note M_rfb_dio [+ $xb -120] 650 20

# RF PAIR AND MIRROR
dev M_rf_mir [+ $xl 20] 100 0 1
wire [list $xl 0] M_rf_mir.S M_rf_mir.B
dev M_rf_dio [+ $xr -20] 100
wire [list $xr 0] M_rf_dio.S M_rf_dio.B
wire M_rf_mir.G M_rf_dio.G
wire [list [+ $xr -60] 100] [list [+ $xr -60] 170] [list $xr 170]
dev M_rf_in [+ $xl -20] 260
rail VSS M_rf_in.B
dev M_rf_out [+ $xr 20] 260 0 1
rail VSS M_rf_out.B left
wire M_rf_mir.D M_rf_in.D
wire M_rf_dio.D M_rf_out.D
name rf_mir [list $xr 210] 0 1
wire M_rf_in.G [list [+ $xl -40] 180] [list $xl 180]
wire M_rf_in.S [list $xl 330] [list $xd 330]
wire [list $xr 330] M_rf_out.S
name rf_tail [list [+ $xt -60] 330]
note M_rf_mir [+ $xl 40] 20 40
note M_rf_dio [+ $xr 110] 110 20
note M_rf_in [+ $xl 90] 190 28
note M_rf_out [+ $xr 60] 280 32

# RF TAIL
foreach k {1 2 3 4 5} {dev M_rf_tail$k [+ $xt -20] [expr {300 + 100 * $k}]}
wire [list $xt 330] M_rf_tail1.D
foreach k {1 2 3 4} {
    set next [expr {$k + 1}]
    wire M_rf_tail$k.S M_rf_tail$next.D
    name rf_t$k [list $xt [expr {460 + 100 * ($k - 1)}]] 0 1
    rail VSS M_rf_tail$k.B
}
supply M_rf_tail5 VSS
wire M_rf_tail1.G M_rf_tail5.G
note M_rf_tail1 [+ $xt 110] 370 28
note M_rf_tail2 [+ $xt 110] 480 28
note M_rf_tail3 [+ $xt 110] 590 28
note M_rf_tail4 [+ $xt 110] 690 28
note M_rf_tail5 [+ $xt 110] 790 28

# CORE
dev M_src [+ $xo 20] 100 0 1
wire [list $xo 0] M_src.S M_src.B
dev M_gain [+ $xo -20] $yx
supply M_gain VSS
wire M_src.D M_gain.D
wire M_rf_out.G [list $xo 260]
port XIN [list $xc $yx] 1
wire [list $xc $yx] M_gain.G
wire M_rf_in.G [list [+ $xl -40] $yx]
port XOUT [list [+ $xo 700] $yo]
wire [list $xo $yo] [list [+ $xo 700] $yo]
dev Cw_xin [+ $xc 260] [+ $yx 60]
wire [list [+ $xc 260] $yx] Cw_xin.t
rail VSS Cw_xin.b
note Cw_xin [+ $xc 280] [+ $yx 100]
dev Cw_xout [+ $xo 600] [+ $yo 60]
wire [list [+ $xo 600] $yo] Cw_xout.t
rail VSS Cw_xout.b
note Cw_xout [+ $xo 620] [+ $yo 100]
note M_src [+ $xo -180] 160 24
note M_gain [+ $xo -280] [+ $yx -70] 34

# HOLD AND PRESET SWITCHES
inverter M_hsrc_p M_hsrc_n [+ $xc -60] [+ $ys 30]
dev M_hold_in [+ $xc 100] $ys
rail VSS M_hold_in.B
wire [list [+ $xc 120] $yx] M_hold_in.D
wire [list [+ $xc -40] [+ $ys 80]] [list [+ $xc 120] [+ $ys 80]] M_hold_in.S
wire [list [+ $xc 120] [+ $ys 80]] [list $xd [+ $ys 80]] [list $xd [+ $ys 30]]
name hold_src [list [+ $xc 240] [+ $ys 80]]
dev M_tail_off [+ $xd 20] $ys 0 1
rail VSS M_tail_off.B left
wire [list $xd 330] M_tail_off.D
dev M_pre_in [+ $xd 180] $ys
rail VSS M_pre_in.B
wire [list [+ $xd 200] $yx] M_pre_in.D
dev M_pre_lift [+ $xd 360] [+ $ys 10]
supply M_pre_lift VDD
dev M_pre_out [+ $xo 200] $ys 0 1
rail VSS M_pre_out.B left
wire [list [+ $xo 180] $yo] M_pre_out.D
wire M_pre_in.S [list [+ $xd 200] [+ $ys 80]] [list [+ $xo 180] [+ $ys 80]] M_pre_out.S
wire M_pre_lift.D [list [+ $xd 380] [+ $ys 80]]
name pre_mid [list [+ $xd 300] [+ $ys 80]]
dev M_hold_out [+ $xo 400] $ys
supply M_hold_out VSS
wire [list [+ $xo 420] $yo] M_hold_out.D
note M_hsrc_p [+ $xc -100] [+ $ys -90] 28
note M_hsrc_n [+ $xc -10] [+ $ys 250] 30
note M_hold_in [+ $xc 100] [+ $ys 110] 60
note M_tail_off [+ $xd -300] [+ $ys 110] 50
note M_pre_in [+ $xd 170] [+ $ys 110] 38
note M_pre_lift [+ $xd 350] [+ $ys 110] 44
note M_pre_out [+ $xo 240] [+ $ys 30] 20
note M_hold_out [+ $xo 440] [+ $ys 70] 24

# CONTROL
port VSS {100 1110} 1
port en_i {100 980}
dev M_dis_p 200 900
dev M_dis_n 200 1060
wire M_dis_p.G M_dis_n.G
wire M_dis_p.D M_dis_n.D
supply M_dis_p VDD
wire M_dis_n.B M_dis_n.S {220 1110} {100 1110}
wire {100 980} {180 980}
wire {220 980} {280 980} [list 280 $yd] [list [+ $xo 380] $yd]
name dis {270 980}
wire M_hold_in.G [list [+ $xc 80] $yd]
wire M_hsrc_n.G [list [+ $xc -80] $yd]
wire M_tail_off.G [list [+ $xd 40] $yd]
wire M_hold_out.G [list [+ $xo 380] $yd]
dev M_tmr_src 460 900
supply M_tmr_src VDD
dev M_tmr_clr 460 1060
supply M_tmr_clr VSS
wire M_tmr_src.D M_tmr_clr.D
wire M_tmr_clr.G [list 440 $yd]
dev C_timer 620 1040
wire {480 980} {740 980}
wire {620 980} C_timer.t
rail VSS C_timer.b
name timer {720 980}
inverter M_w1_p M_w1_n 760 900
wire {780 980} {940 980}
name win1 {920 980}
inverter M_w2_p M_w2_n 960 900
wire {980 980} {1140 980}
name win2 {1120 980}
inverter M_w3_p M_w3_n 1160 900
wire {1180 980} {1220 980} [list 1220 $yw] [list [+ $xo 220] $yw]
name win [list 1220 $yw]
wire M_pre_in.G [list [+ $xd 160] $yw]
wire M_pre_lift.G [list [+ $xd 340] $yw]
wire M_pre_out.G [list [+ $xo 220] $yw]
note M_dis_p 140 780 24
note M_dis_n 140 1200 24
note M_tmr_src 380 700 34
note M_tmr_clr 460 1200 20
note C_timer 600 1110 26
note M_w1_p 700 820 26
note M_w1_n 720 1200 20
note M_w2_p 920 820 20
note M_w2_n 920 1200 20
note M_w3_p 1100 820 20
note M_w3_n 1120 1200 20

# BIAS LINES
port vbp {100 100}
wire {100 100} M_rfb_src.G
wire [list [+ $xb -140] 100] [list [+ $xb -140] -60] [list [+ $xo 100] -60] [list [+ $xo 100] 100] M_src.G
wire {440 100} M_tmr_src.G
dev Cw_vbp 1000 160
wire {1000 100} Cw_vbp.t
rail VSS Cw_vbp.b
note Cw_vbp 1020 200
