proc + {a b} {expr {$a + $b}}
set yv -40    ;# vbp line
set yhb -80   ;# hold_b line
set yx 520    ;# XIN line
set yh 920    ;# hold line
set ye 960    ;# en_b line
set xb 1400   ;# negative peak
set xf 2400   ;# slew-limited follower
set xt 3500   ;# threshold
header 100 -400
port vbp [list 100 $yv]
wire [list 100 $yv] [list [+ $xt 300] $yv]

# ENABLE AND RELEASE DELAY
port en_i {100 180}
dev M_en_p 200 100
dev M_en_n 200 260
wire M_en_p.G M_en_n.G
wire M_en_p.D M_en_n.D
wire M_en_p.B M_en_p.S {220 40} {100 40}
wire M_en_n.B M_en_n.S {220 320} {100 320}
port VDD {100 40} 1
port VSS {100 320} 1
wire {100 180} {180 180}
wire {220 180} {300 180} [list 300 $ye] [list [+ $xt 620] $ye]
wire {300 260} {440 260}
name en_b {280 180}
dev M_dly_src 460 100
supply M_dly_src VDD
wire [list 440 $yv] M_dly_src.G
dev M_dly_clr 460 260
supply M_dly_clr VSS
wire M_dly_src.D M_dly_clr.D
dev C_dly 640 240
rail VSS C_dly.b
wire {480 180} {640 180} {800 180}
wire {640 180} C_dly.t
name dly {780 180}
inverter M_rel_p M_rel_n 820 100
wire {840 180} {1040 180}
name hold {1020 180}
inverter M_relb_p M_relb_n 1060 100
wire M_relb_n.G [list 1040 $yh] [list [+ $xf 740] $yh]
wire {1080 180} {1180 180} [list 1180 $yhb] [list [+ $xt 380] $yhb]
name hold_b {1160 180}
note M_en_p 150 -10 20
note M_dly_src 500 -10 24
note M_dly_clr 380 350 36
note C_dly 600 300 30
note M_rel_p 760 -10 30
note M_relb_p 1000 -10 26

# NEGATIVE PEAK AND THRESHOLD
port XIN [list 1300 $yx] 1
wire [list 1300 $yx] [list [+ $xf 40] $yx]
dev Cw_xin 1480 580
wire [list 1480 $yx] Cw_xin.t
rail VSS Cw_xin.b
note Cw_xin 1500 620
foreach {x src bst bsw follower hold clear wire out} {
    1400 M_src_pk M_bst_pk M_bsw_pk M_pk C_hold_pk M_clr_pk Cw_vpk vpk
    3500 M_src_th M_bst_th M_bsw_th M_rep C_hold_th M_clr_th Cw_vth vth
} {
    dev $src $x 100
    supply $src VDD
    wire [list [+ $x -20] $yv] $src.G
    dev $bst [+ $x 320] 100
    supply $bst VDD
    wire [list [+ $x 300] $yv] $bst.G
    dev $bsw [+ $x 360] 230 0 1
    rail VDD $bsw.B left
    wire $bst.D $bsw.S
    name [string map {M_ {}} $bst] [list [+ $x 340] 170] 0 1
    wire [list [+ $x 380] $yhb] $bsw.G
    dev $follower $x 380
    rail VSS $follower.D
    wire $follower.B $follower.S
    wire $src.D $follower.S
    wire $bsw.D [list [+ $x 340] 300] [list [+ $x 20] 300]
    wire [list [+ $x 340] 300] [list [+ $x 900] 300]
    dev $hold [+ $x 480] 370
    wire [list [+ $x 480] 300] $hold.t
    rail VSS $hold.b
    dev $clear [+ $x 640] 370
    supply $clear VSS
    wire [list [+ $x 660] 300] $clear.D
    wire $clear.G [list [+ $x 620] $ye]
    dev $wire [+ $x 820] 370
    wire [list [+ $x 820] 300] $wire.t
    rail VSS $wire.b
    port $out [list [+ $x 900] 300]
    note $src [+ $x 110] 50 34
    note $bst [+ $x 430] 50 30
    if {[dict exists $comments $bsw]} {note $bsw [+ $x 400] 190 36}
    note $follower [+ $x 110] 370 40
    note $hold [+ $x 460] 420 28
    note $clear [+ $x 680] 420 30
    note $wire [+ $x 840] 420
}
wire M_pk.G [list 1380 $yx]

# SLEW-LIMITED FOLLOWER
dev M_tail [+ $xf 180] 100
supply M_tail VDD
wire [list [+ $xf 160] $yv] M_tail.G
dev M_in_xin [+ $xf 80] 260
wire M_in_xin.B M_in_xin.S
dev M_in_xlp [+ $xf 320] 260 0 1
wire M_in_xlp.B M_in_xlp.S
wire M_in_xin.S [list [+ $xf 100] 200] [list [+ $xf 300] 200] M_in_xlp.S
wire M_tail.D [list [+ $xf 200] 200]
name tail [list [+ $xf 200] 160]
wire [list [+ $xf 40] $yx] [list [+ $xf 40] 260] M_in_xin.G
dev M_ld [+ $xf 120] 420 0 1
supply M_ld VSS
dev M_lo [+ $xf 280] 420
supply M_lo VSS
wire M_ld.G M_lo.G
wire [list [+ $xf 200] 420] [list [+ $xf 200] 340] [list [+ $xf 100] 340]
wire M_in_xin.D M_ld.D
wire M_in_xlp.D M_lo.D
name ota_d [list [+ $xf 100] 320]
wire M_in_xlp.G [list [+ $xf 380] 260] [list [+ $xf 380] 340] [list [+ $xf 300] 340]
wire [list [+ $xf 380] 340] [list [+ $xt -60] 340] [list [+ $xt -60] 380] M_rep.G
name xlp [list [+ $xf 540] 340]
wire [list [+ $xf 200] 170] [list [+ $xf 460] 170]
dev M_tail_clr [+ $xf 480] 200 0 1
supply M_tail_clr VSS
wire [list [+ $xf 460] 170] M_tail_clr.D
wire M_tail_clr.G [list [+ $xf 500] $ye]
dev Cw_tail [+ $xf 380] 130 2 0
wire Cw_tail.t [list [+ $xf 380] 170]
rail VSS Cw_tail.b
dev C_lp [+ $xf 580] 410
wire [list [+ $xf 580] 340] C_lp.t
rail VSS C_lp.b
dev M_lp_set [+ $xf 760] 410
rail VSS M_lp_set.B
wire [list [+ $xf 780] 340] M_lp_set.D
wire M_lp_set.G [list [+ $xf 740] $yh]
port vbn [list [+ $xf 840] 480] 1
wire M_lp_set.S [list [+ $xf 780] 480] [list [+ $xf 840] 480]
dev Cw_xlp [+ $xf 920] 400
wire [list [+ $xf 920] 340] Cw_xlp.t
rail VSS Cw_xlp.b
note M_tail [+ $xf -180] 50 40
note M_in_xin [+ $xf -160] 240 30
note M_ld [+ $xf 60] 490 40
note M_tail_clr [+ $xf 520] 190 20
note Cw_tail [+ $xf 420] 60
note C_lp [+ $xf 595] 460 14
note M_lp_set [+ $xf 800] 520 36
note Cw_xlp [+ $xf 940] 450
