source [file join [file dirname [info script]] draw.tcl]

set top xo_detector
cellname create $top
load $top

# NMOS ROW
# The OTA loads sit side by side in the same orientation.
set nmos {
    {XM_en_n     sg13_lv_nmos 0.3  0.5 1 en_b   en_i   VSS}
    {XM_dly_clr  sg13_lv_nmos 0.15 4   1 dly    en_b   VSS}
    {XM_rel_n    sg13_lv_nmos 0.15 4   1 hold   dly    VSS}
    {XM_relb_n   sg13_lv_nmos 0.15 1   1 hold_b hold   VSS}
    {XM_clr_pk   sg13_lv_nmos 0.15 4   1 vpk    en_b   VSS}
    {XM_clr_th   sg13_lv_nmos 0.15 4   1 vth    en_b   VSS}
    {XM_tail_clr sg13_lv_nmos 0.15 4   1 tail   en_b   VSS}
    {XM_lp_set   sg13_lv_nmos 0.3  0.5 1 xlp    hold   vbn}
    {XM_ld       sg13_lv_nmos 0.15 75  1 ota_d  ota_d  VSS}
    {XM_lo       sg13_lv_nmos 0.15 75  1 xlp    ota_d  VSS}
}
set low_nets {VSS en_i en_b dly hold hold_b vpk vth tail xlp vbn ota_d}
set y_nmos [expr {1.0 + [llength $low_nets] * $track_pitch}]
channel low [expr {$y_nmos - 0.6}] $low_nets
set x_nmos_end [row low 2.0 [expr {$y_nmos + 1.0}] $nmos]
tap_strip p 0 $y_nmos $x_nmos_end [expr {$y_nmos + 0.6}]
strap low VSS 1.0 [expr {$y_nmos + 0.3}]

# PMOS SOURCES
# The peak and threshold sources are placed side by side.
set sources {
    {XM_en_p     sg13_lv_pmos 0.3  0.5 1 en_b   en_i   VDD}
    {XM_rel_p    sg13_lv_pmos 0.15 4   1 hold   dly    VDD}
    {XM_relb_p   sg13_lv_pmos 0.15 1   1 hold_b hold   VDD}
    {XM_src_pk   sg13_lv_pmos 0.15 80  1 vpk    vbp    VDD}
    {XM_src_th   sg13_lv_pmos 0.15 80  1 vth    vbp    VDD}
    {XM_dly_src  sg13_lv_pmos 0.15 80  1 dly    vbp    VDD}
}
set mid_nets {VDD vbp en_i en_b dly hold hold_b vpk vth}
set y_mid [expr {$y_nmos + 5.0 + [llength $mid_nets] * $track_pitch}]
channel mid [expr {$y_mid - 0.6}] $mid_nets
set x_mid_end [row mid 2.0 [expr {$y_mid + 1.0}] $sources]
tap_strip n 1.0 $y_mid [expr {$x_mid_end - 1.0}] [expr {$y_mid + 0.6}]
rect nwell 0.5 [expr {$y_mid - 0.4}] [expr {$x_mid_end - 0.5}] [expr {$y_mid + 3.5}]
strap mid VDD 1.5 [expr {$y_mid + 0.3}]

# FOLLOWERS, OTA INPUTS AND BOOST SWITCHES
# Each follower sits in a well tied to its own source. The replica is split
# in two halves on either side of the peak follower, so the pair shares one
# centroid, and the OTA input pair shares the tail well.
set high_nets {VDD vbp VSS XIN xlp vpk vth tail ota_d hold_b bst_pk bst_th dly}
set y_high [expr {$y_mid + 5.0 + [llength $high_nets] * $track_pitch}]
channel high [expr {$y_high - 0.6}] $high_nets
set boost {
    {XM_bst_pk   sg13_lv_pmos 0.15 20  1 bst_pk vbp    VDD}
    {XM_bsw_pk   sg13_lv_pmos 0.3  1   1 vpk    hold_b bst_pk}
    {XM_tail     sg13_lv_pmos 0.15 20  1 tail   vbp    VDD}
    {XM_bsw_th   sg13_lv_pmos 0.3  1   1 vth    hold_b bst_th}
    {XM_bst_th   sg13_lv_pmos 0.15 20  1 bst_th vbp    VDD}
}
set x [well high VDD 0 $y_high $boost]
set x [expr {[well high vth [expr {$x + 2.0}] $y_high {{XM_rep_a sg13_lv_pmos 4 2 4 VSS xlp vth}}] + 2.0}]
set x [expr {[well high vpk $x $y_high {{XM_pk sg13_lv_pmos 0.3 10 1 VSS XIN vpk}}] + 2.0}]
set x [expr {[well high vth $x $y_high {{XM_rep_b sg13_lv_pmos 4 2 4 VSS xlp vth}}] + 2.0}]
set x [expr {[well high tail $x $y_high {
    {XM_in_xin sg13_lv_pmos 0.5 4 1 ota_d XIN tail}
    {XM_in_xlp sg13_lv_pmos 0.5 4 1 xlp   xlp tail}
}] + 2.0}]

# HOLD, LOW-PASS AND DELAY CAPACITORS
set y_cap [expr {$y_high + 5.0}]
foreach {name size net} {XC_hold_pk 42 vpk XC_hold_th 42 vth XC_lp 42 xlp XC_dly 30 dly} {
    set x [expr {[mim $name $size $size $x $y_cap high $net [expr {$x + $size - 8.0}] VSS [expr {$x + 8.0}]] + 3.0}]
}

# RISERS
set x_riser [expr {max($x_nmos_end, $x_mid_end, $x) + 1.0}]
foreach {net channels} {
    VSS {low high} en_i {low mid} en_b {low mid} dly {low mid high} hold {low mid}
    hold_b {low mid high} vpk {low mid high} vth {low mid high} tail {low high}
    xlp {low high} ota_d {low high} VDD {mid high} vbp {mid high}
} {
    riser $net $x_riser $channels
    set x_riser [expr {$x_riser + $drop_space + 0.1}]
}

tracks low {VSS en_i vbn}
tracks mid {VDD}
tracks high {vbp XIN vpk vth}
