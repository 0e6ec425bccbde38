header 80 -200

# RAILS
port VDD {80 0} 1
port VSS {80 600} 1
wire {80 0} {580 0}
wire {80 600} {1280 600}

# DRIVER
dev M_close_p 180 120
dev M_close_n 180 280
dev M_lift_p 560 120
dev M_lift_n 560 280
port load_n {80 200}
wire {80 200} {160 200}
wire M_close_p.G M_close_n.G
wire M_close_p.D M_close_n.D
wire {200 0} M_close_p.S M_close_p.B
wire M_close_n.B M_close_n.S {200 600}
wire M_lift_p.G M_lift_n.G
wire M_lift_p.D M_lift_n.D
wire {580 0} M_lift_p.S M_lift_p.B
wire M_lift_n.B M_lift_n.S {580 600}
wire {200 200} {540 200}
name close {500 200}
wire {520 200} {520 460} {1080 460}
wire {580 200} {840 200} {840 420} {1280 420}
name lift {700 200}
note M_close_p 300 95 34
note M_close_n 300 255 34
note M_lift_p 680 95 34
note M_lift_n 680 255 34

# SWITCHED UNITS
dev C_in 960 200
dev C_out 1200 200
dev M_switch_in 980 340 0 1
dev M_switch_out 1180 340
wire M_switch_in.G M_switch_out.G
wire {1080 340} {1080 460}
wire M_switch_in.S {960 420}
wire M_switch_out.S {1200 420}
wire C_in.b M_switch_in.D
wire C_out.b M_switch_out.D
name bottom_in {960 250} 0 1
name bottom_out {1200 250} 0 1
rail VSS M_switch_in.B left
rail VSS M_switch_out.B
port XIN {880 60} 1
port XOUT {1340 60}
wire {880 60} {960 60} C_in.t
wire C_out.t {1200 60} {1340 60}
note C_in 860 -70 48
note C_out 1330 195 40
note M_switch_in 860 480 60
note M_switch_out 1120 520 40

# WIRE LOADS
dev Cw_close 700 510
wire {700 460} Cw_close.t
wire Cw_close.b {700 600}
note Cw_close 720 540
dev Cw_lift 1280 470
wire {1280 420} Cw_lift.t
wire Cw_lift.b {1280 600}
note Cw_lift 1300 500 30
dev Cw_xin 910 100
wire {910 60} Cw_xin.t
rail VSS Cw_xin.b left
note Cw_xin 850 150 20
dev Cw_xout 1280 100
wire {1280 60} Cw_xout.t
rail VSS Cw_xout.b
note Cw_xout 1300 140 20
dev Cw_bottom_in 860 300
wire {960 270} Cw_bottom_in.t
rail VSS Cw_bottom_in.b left
note Cw_bottom_in 760 350 20
dev Cw_bottom_out 1300 300
wire {1200 270} Cw_bottom_out.t
rail VSS Cw_bottom_out.b
note Cw_bottom_out 1320 350 20
