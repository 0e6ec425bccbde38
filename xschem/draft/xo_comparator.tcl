proc + {a b} {expr {$a + $b}}
set yk -120   ;# ckb line
set yi -80    ;# en_i line
set yt 20     ;# m2 and s2 lanes to the slave and the output
set yl 600    ;# m1 and s1 return lanes
set yn 640    ;# vbn line
set ye 680    ;# en_b line
set yd 720    ;# ckd line
set xg 1700   ;# gain stage
set t1 2400   ;# master input gate
set xm 3700   ;# master NAND
set t2 4520   ;# master loop gate
set t3 4960   ;# slave input gate
set xs 5760   ;# slave NAND
set t4 6960   ;# slave loop gate
set xo 7580   ;# output buffer
header 100 -900

# transmission gate at X: drains on the top wire (input), sources on the
# bottom wire (output), gates facing out, both centred on y = 300
proc gate {left right x} {
    global devices
    foreach {name side position} [list $left left $x $right right [+ $x 320]] {
        set nmos [string match *nmos* [lindex [dict get $devices $name] 0]]
        if {$nmos} {
            dev $name $position 300 0 [expr {$side eq "right"}]
        } else {
            dev $name $position 300 2 [expr {$side eq "left"}]
        }
        rail [expr {$nmos ? "VSS" : "VDD"}] $name.B [expr {$side eq "left" ? "right" : "left"}]
    }
    wire $left.D $right.D
    wire $left.S $right.S
}

# CLOCK
port CLK {100 300}
port VDD {100 170} 1
port VSS {100 430} 1
dev M_c1p 200 220
dev M_c1n 200 380
wire M_c1p.G M_c1n.G
wire M_c1p.D M_c1n.D
wire M_c1p.B M_c1p.S {220 170} {100 170}
wire M_c1n.B M_c1n.S {220 430} {100 430}
wire {100 300} {180 300}
wire {220 300} {380 300}
wire {300 300} [list 300 $yk] [list [+ $t4 340] $yk]
name ckb {260 300}
inverter M_c2p M_c2n 400 220
wire {420 300} {480 300} [list 480 $yd] [list [+ $t4 -20] $yd]
name ckd {460 300}
note M_c1p 140 110 20
note M_c1n 140 460 20
note M_c2p 340 110 20
note M_c2n 340 460 20

# ENABLE
port en_i {560 300}
inverter M_en_p M_en_n 660 220
wire {560 300} {640 300}
wire {600 300} [list 600 $yi] [list 1360 $yi]
wire {680 300} {740 300} [list 740 $ye] [list [+ $xg 180] $ye]
name en_b {720 300}
# RUN: enabled and past the squarer's start window
port hold {100 -400}
dev M_run_pa 300 -520
supply M_run_pa VDD
dev M_run_pb 300 -400
rail VDD M_run_pb.B
dev M_run_na 300 -280
supply M_run_na VSS
dev M_run_nb 460 -280 0 1
supply M_run_nb VSS
wire M_run_pa.D M_run_pb.S
name run_m {320 -460}
wire M_run_pb.D M_run_na.D
wire {100 -400} M_run_pb.G
wire {200 -400} {200 -280} M_run_na.G
wire {740 300} {740 -600} {240 -600} {240 -520} M_run_pa.G
wire {740 -280} M_run_nb.G
wire {320 -340} {440 -340} M_run_nb.D
wire {440 -340} [list [+ $xs 220] -340]
name run {600 -340}
note M_run_pa 360 -560 24
note M_run_pb 360 -420 12
note M_run_na 120 -250 12
note M_run_nb 500 -250 12
note M_en_p 600 110 20
note M_en_n 600 460 20

# PREAMPLIFIER
port vpk {840 380}
port vbn {840 500}
port vth {840 580}
dev M_ld1 1020 220 0 1
supply M_ld1 VDD
dev M_ld2 1220 220
supply M_ld2 VDD
wire M_ld1.G M_ld2.G
wire {1000 280} {1120 280} {1120 220}
dev M_in_pk 980 380
rail VSS M_in_pk.B
wire {840 380} M_in_pk.G
dev M_in_th 1260 380 0 1
rail VSS M_in_th.B left
wire {840 580} {1280 580} M_in_th.G
wire M_ld1.D M_in_pk.D
wire M_ld2.D M_in_th.D
name d1 {1000 320} 0 1
wire M_in_pk.S {1000 440} {1240 440} M_in_th.S
name tail {1180 440}
dev M_tail 1100 500
supply M_tail VSS
wire {1120 440} M_tail.D
wire {840 500} M_tail.G
wire {880 500} [list 880 $yn] [list [+ $xg -20] $yn]
dev M_o1_off 1380 220
supply M_o1_off VDD
wire [list 1360 $yi] M_o1_off.G
dev Cw_o1 1480 360
wire {1240 300} {1620 300} {1620 100} [list [+ $xg -20] 100]
wire M_o1_off.D {1400 300}
wire {1480 300} Cw_o1.t
rail VSS Cw_o1.b
name o1 {1560 300}
note M_ld1 860 110 20
note M_ld2 1100 60 24
note M_in_pk 860 420 20
note M_in_th 1300 420 20
note M_tail 980 530 20
note M_o1_off 1400 110 20
note Cw_o1 1500 400 10

# GAIN STAGE
port vbp [list [+ $xg -140] 220]
dev M_g_p $xg 100
supply M_g_p VDD
dev M_g_lim $xg 220
rail VDD M_g_lim.B
wire [list [+ $xg -140] 220] M_g_lim.G
wire M_g_p.D M_g_lim.S
name g_mid [list [+ $xg 20] 160] 0 1
dev M_g_sink $xg 380
supply M_g_sink VSS
wire [list [+ $xg -20] $yn] M_g_sink.G
wire M_g_lim.D M_g_sink.D
dev M_o2_off [+ $xg 200] 420
supply M_o2_off VSS
wire [list [+ $xg 180] $ye] M_o2_off.G
dev Cw_o2 [+ $xg 320] 360
wire [list [+ $xg 20] 300] [list [+ $xg 420] 300]
wire [list [+ $xg 220] 300] M_o2_off.D
wire [list [+ $xg 320] 300] Cw_o2.t
rail VSS Cw_o2.b
name o2 [list [+ $xg 100] 300]
inverter M_d_p M_d_n [+ $xg 440] 220
dev Cw_d [+ $xg 540] 360
wire [list [+ $xg 460] 300] [list [+ $t1 -60] 300] [list [+ $t1 -60] 270] [list [+ $t1 20] 270]
wire [list [+ $xg 540] 300] Cw_d.t
rail VSS Cw_d.b
name d [list [+ $xg 500] 300]
note M_g_p [+ $xg 120] 40 20
note M_g_lim [+ $xg 120] 160 30
note M_g_sink [+ $xg 30] 460 16
note M_o2_off [+ $xg 230] 490 20
note Cw_o2 [+ $xg 340] 400 10
note M_d_p [+ $xg 380] 110 20
note M_d_n [+ $xg 380] 460 20
note Cw_d [+ $xg 560] 400 10

# MASTER LATCH
gate M_t1n M_t1p $t1
wire [list [+ $t1 -20] $yd] M_t1n.G
wire [list [+ $t1 340] $yk] M_t1p.G
dev Cw_m1 [+ $t1 420] 390
dev C_m1 [+ $t1 620] 500
wire [list [+ $t1 300] 330] [list [+ $t1 780] 330]
wire [list [+ $t1 420] 330] Cw_m1.t
rail VSS Cw_m1.b
wire [list [+ $t1 620] 330] C_m1.t
rail VSS C_m1.b
name m1 [list [+ $t1 520] 330]
inverter M_m1p M_m1n [+ $t1 800] 220
dev Cw_m2 [+ $xm -260] 390
dev C_m2 [+ $xm -140] 500
wire [list [+ $t1 820] 300] [list [+ $xm -20] 300]
wire [list [+ $xm -260] 300] Cw_m2.t
rail VSS Cw_m2.b
wire [list [+ $xm -140] 300] C_m2.t
rail VSS C_m2.b
name m2 [list [+ $t1 940] 300]
note M_t1n [+ $t1 -60] 360 20
note M_t1p [+ $t1 200] 190 22
note Cw_m1 [+ $t1 440] 430 10
note C_m1 [+ $t1 260] 540 40
note M_m1p [+ $t1 740] 110 20
note M_m1n [+ $t1 740] 460 20
note Cw_m2 [+ $xm -240] 430 10
note C_m2 [+ $xm -480] 540 40

dev M_m2p $xm 220
supply M_m2p VDD
dev M_m2n $xm 380
rail VSS M_m2n.B
dev M_m2nb [+ $xm 40] 500 0 1
supply M_m2nb VSS
dev M_m2pb [+ $xm 240] 220
supply M_m2pb VDD
wire M_m2p.G M_m2n.G
wire M_m2p.D M_m2n.D
wire M_m2n.S M_m2nb.D
name mm [list [+ $xm 20] 440] 0 1
wire [list [+ $xm 220] -340] M_m2pb.G [list [+ $xm 220] 500] M_m2nb.G
wire M_m2pb.D [list [+ $xm 260] 300] [list [+ $xm 20] 300]
dev C_m3 [+ $xm 360] 500 0 1
dev Cw_m3 [+ $xm 480] 390
wire [list [+ $xm 260] 300] [list [+ $t2 -60] 300] [list [+ $t2 -60] 270] [list [+ $t2 20] 270]
wire [list [+ $xm 360] 300] C_m3.t
rail VSS C_m3.b
wire [list [+ $xm 480] 300] Cw_m3.t
rail VSS Cw_m3.b
name m3 [list [+ $xm 400] 300]
note M_m2p [+ $xm -60] 70 24
note M_m2n [+ $xm 110] 350 14
note M_m2nb [+ $xm 80] 540 20
note M_m2pb [+ $xm 300] 110 20
note C_m3 [+ $xm 380] 540 40
note Cw_m3 [+ $xm 500] 430 10

gate M_t2p M_t2n $t2
wire [list [+ $t2 -20] $yd] M_t2p.G
wire [list [+ $t2 340] $yk] M_t2n.G
wire [list [+ $t2 160] 330] [list [+ $t2 160] $yl] [list [+ $t1 700] $yl] [list [+ $t1 700] 330]
note M_t2p [+ $t2 -60] 360 20
note M_t2n [+ $t2 200] 190 22

# SLAVE LATCH
wire [list [+ $t1 860] 300] [list [+ $t1 860] $yt] [list [+ $t3 -60] $yt] [list [+ $t3 -60] 270] [list [+ $t3 20] 270]
gate M_t3p M_t3n $t3
wire [list [+ $t3 -20] $yd] M_t3p.G
wire [list [+ $t3 340] $yk] M_t3n.G
dev Cw_s1 [+ $t3 420] 390
dev C_s1 [+ $t3 620] 500
wire [list [+ $t3 300] 330] [list [+ $xs -20] 330]
wire [list [+ $t3 420] 330] Cw_s1.t
rail VSS Cw_s1.b
wire [list [+ $t3 620] 330] C_s1.t
rail VSS C_s1.b
name s1 [list [+ $t3 520] 330]
note M_t3p [+ $t3 -60] 360 20
note M_t3n [+ $t3 200] 190 22
note Cw_s1 [+ $t3 440] 430 10
note C_s1 [+ $t3 260] 540 40

dev M_s1pa $xs 220
supply M_s1pa VDD
dev M_s1na $xs 380
rail VSS M_s1na.B
dev M_s1nb [+ $xs 40] 500 0 1
supply M_s1nb VSS
dev M_s1pb [+ $xs 240] 220
supply M_s1pb VDD
wire M_s1pa.G M_s1na.G
wire M_s1pa.D M_s1na.D
wire M_s1na.S M_s1nb.D
name sm [list [+ $xs 20] 440] 0 1
wire [list [+ $xs 220] -340] M_s1pb.G [list [+ $xs 220] 500] M_s1nb.G
wire M_s1pb.D [list [+ $xs 260] 300] [list [+ $xs 20] 300]
dev C_s2 [+ $xs 360] 500 0 1
dev Cw_s2 [+ $xs 480] 390
wire [list [+ $xs 260] 300] [list [+ $xs 680] 300]
wire [list [+ $xs 360] 300] C_s2.t
rail VSS C_s2.b
wire [list [+ $xs 480] 300] Cw_s2.t
rail VSS Cw_s2.b
name s2 [list [+ $xs 420] 300]
inverter M_s2p M_s2n [+ $xs 700] 220
dev Cw_s3 [+ $xs 860] 390
dev C_s3 [+ $t4 -140] 500
wire [list [+ $xs 720] 300] [list [+ $t4 -60] 300] [list [+ $t4 -60] 270] [list [+ $t4 20] 270]
wire [list [+ $xs 860] 300] Cw_s3.t
rail VSS Cw_s3.b
wire [list [+ $t4 -140] 300] C_s3.t
rail VSS C_s3.b
name s3 [list [+ $xs 780] 300]
note M_s1pa [+ $xs -60] 70 24
note M_s1na [+ $xs 110] 350 14
note M_s1nb [+ $xs 80] 540 20
note M_s1pb [+ $xs 300] 110 20
note C_s2 [+ $xs 380] 540 40
note Cw_s2 [+ $xs 500] 430 10
note M_s2p [+ $xs 640] 110 20
note M_s2n [+ $xs 640] 460 20
note Cw_s3 [+ $xs 880] 430 10
note C_s3 [+ $t4 -500] 540 40

gate M_t4n M_t4p $t4
wire [list [+ $t4 -20] $yd] M_t4n.G
wire [list [+ $t4 340] $yk] M_t4p.G
wire [list [+ $t4 160] 330] [list [+ $t4 160] $yl] [list [+ $t3 700] $yl] [list [+ $t3 700] 330]
note M_t4n [+ $t4 -60] 360 20
note M_t4p [+ $t4 200] 190 22

# OUTPUT
wire [list [+ $xs 300] 300] [list [+ $xs 300] $yt] [list [+ $xo -60] $yt] [list [+ $xo -60] 300] [list [+ $xo -20] 300]
inverter M_op M_on $xo 220
dev Cw_trip [+ $xo 100] 360
wire [list [+ $xo 20] 300] [list [+ $xo 220] 300]
wire [list [+ $xo 100] 300] Cw_trip.t
rail VSS Cw_trip.b
port trip [list [+ $xo 220] 300]
note M_op [+ $xo -60] 110 20
note M_on [+ $xo -60] 460 20
note Cw_trip [+ $xo 120] 400 10
