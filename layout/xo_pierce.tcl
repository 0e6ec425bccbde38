source [file join [file dirname [info script]] draw.tcl]

set top xo_pierce
cellname create $top
load $top

# NMOS ROW
# Drain, gate and source per device, sizes as in the schematic.
set nmos {
    {XM_gain         sg13_lv_nmos 0.6 15   2 XOUT      XIN      VSS}
    {XM_rfb_dio      sg13_lv_nmos 2.4 8    8 rf_bias   rf_bias  VSS}
    {XM_rf_tail1     sg13_lv_nmos 0.3 8    1 rf_tail   rf_bias  rf_t1}
    {XM_rf_tail2     sg13_lv_nmos 0.3 8    1 rf_t1     rf_bias  rf_t2}
    {XM_rf_tail3     sg13_lv_nmos 0.3 8    1 rf_t2     rf_bias  rf_t3}
    {XM_rf_tail4     sg13_lv_nmos 0.3 8    1 rf_t3     rf_bias  rf_t4}
    {XM_rf_tail5     sg13_lv_nmos 0.3 8    1 rf_t4     rf_bias  VSS}
    {XM_rf_out       sg13_lv_nmos 0.3 8    1 rf_mir    XOUT     rf_tail}
    {XM_rf_in        sg13_lv_nmos 0.3 8    1 XIN       XIN      rf_tail}
    {XM_tail_off     sg13_lv_nmos 0.3 2    1 rf_tail   dis      hold_src}
    {XM_hold_in      sg13_lv_nmos 0.5 2    1 XIN       dis      hold_src}
    {XM_hsrc_n       sg13_lv_nmos 0.5 0.5  1 hold_src  dis      VSS}
    {XM_hold_out     sg13_lv_nmos 0.5 0.5  1 XOUT      dis      VSS}
    {XM_dis_n        sg13_lv_nmos 0.3 0.5  1 dis       en_i     VSS}
    {XM_gate_sink1   sg13_lv_nmos 0.3 8    1 pre_gate  rf_bias  gate_sink}
    {XM_gate_sink2   sg13_lv_nmos 0.3 8    1 gate_sink rf_bias  VSS}
    {XM_pre_in       sg13_lv_nmos 0.3 1    1 XIN       pre_gate pre_mid}
    {XM_pre_out      sg13_lv_nmos 0.3 1    1 XOUT      pre_gate pre_mid}
    {XM_lift_sense_n sg13_lv_nmos 0.3 0.5  1 pre_off   pre_gate VSS}
    {XM_gate_hold    sg13_lv_nmos 0.3 4    1 pre_gate  pre_off  VSS}
    {XM_lift_drv_n   sg13_lv_nmos 0.3 0.5  1 lift_gate pre_off  VSS}
    {XM_tmr_clr      sg13_lv_nmos 0.3 0.5  1 timer     dis      VSS}
    {XM_w1_n         sg13_lv_nmos 0.3 0.5  1 win1      timer    VSS}
    {XM_w2_n         sg13_lv_nmos 0.3 0.13 1 win2      win1     VSS}
}
# XIN and XOUT take tracks far apart, since coupling between the pins adds to
# the crystal's shunt capacitance.
set low_nets {VSS XIN rf_t1 rf_t2 rf_t3 rf_t4 rf_tail rf_mir rf_bias hold_src dis en_i
    gate_sink pre_gate pre_mid lift_gate pre_off timer win1 win2 XOUT}
set y_nmos 11.6
channel low [expr {$y_nmos - 0.6}] $low_nets
set x_end [row low 2.0 [expr {$y_nmos + 1.0}] $nmos]
tap_strip p 0 $y_nmos $x_end [expr {$y_nmos + 0.6}]
strap low VSS 1.0 [expr {$y_nmos + 0.3}]

# PMOS ROW, TIMER AND GATE CAPACITORS
set pmos {
    {XM_src          sg13_lv_pmos 2   8    2 XOUT      vbp       VDD}
    {XM_rfb_src      sg13_lv_pmos 1   64   1 rf_bias   vbp       VDD}
    {XM_tmr_src      sg13_lv_pmos 0.3 16   1 timer     vbp       VDD}
    {XM_lift_sense_p sg13_lv_pmos 0.3 32   1 pre_off   pre_gate  VDD}
    {XM_rf_dio       sg13_lv_pmos 0.3 2    1 rf_mir    rf_mir    VDD}
    {XM_rf_mir       sg13_lv_pmos 0.3 2    1 XIN       rf_mir    VDD}
    {XM_hsrc_p       sg13_lv_pmos 0.3 0.5  1 hold_src  dis       VDD}
    {XM_dis_p        sg13_lv_pmos 0.6 0.5  1 dis       en_i      VDD}
    {XM_gate_up      sg13_lv_pmos 0.3 0.5  1 pre_gate  win2      VDD}
    {XM_pre_lift     sg13_lv_pmos 0.3 0.5  1 pre_mid   lift_gate VDD}
    {XM_lift_drv_p   sg13_lv_pmos 0.6 0.5  1 lift_gate pre_off   VDD}
    {XM_w1_p         sg13_lv_pmos 0.6 0.5  1 win1      timer     VDD}
    {XM_w2_p         sg13_lv_pmos 0.6 0.13 1 win2      win1      VDD}
}
set high_nets {VDD XIN vbp hold_src dis en_i pre_mid lift_gate pre_off pre_gate timer win1 win2 rf_mir rf_bias VSS XOUT}
set y_pmos [expr {$y_nmos + 5.0 + [llength $high_nets] * $track_pitch}]
channel high [expr {$y_pmos - 0.6}] $high_nets
set x_pmos_end [row high 2.0 [expr {$y_pmos + 1.0}] $pmos]
tap_strip n 1.0 $y_pmos [expr {$x_pmos_end - 1.0}] [expr {$y_pmos + 0.6}]
rect nwell 0.5 [expr {$y_pmos - 0.4}] [expr {$x_pmos_end - 0.5}] [expr {$y_pmos + 3.0}]
strap high VDD 1.5 [expr {$y_pmos + 0.3}]

set y_cap [expr {$y_pmos + 4.0}]
set x [expr {$x_pmos_end + 2.0}]
set x [expr {[mim XC_timer 32 32 $x $y_cap high timer [expr {$x + 24.0}] VSS [expr {$x + 8.0}]] + 3.0}]
set x [expr {[mim XC_gate 20 20 $x $y_cap high pre_gate [expr {$x + 12.0}] VSS [expr {$x + 8.0}]] + 2.0}]

# RISERS
set x_riser [expr {max($x_end, $x) + 1.0}]
foreach net {XIN XOUT rf_bias rf_mir hold_src dis en_i pre_gate pre_mid lift_gate pre_off timer win1 win2 VSS} {
    riser $net $x_riser {low high}
    set x_riser [expr {$x_riser + $drop_space + 0.1}]
}

tracks low {VSS XIN XOUT en_i}
tracks high {VDD vbp}
