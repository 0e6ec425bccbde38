source [file join [file dirname [info script]] draw.tcl]

set top xo_bias
cellname create $top
load $top

# NMOS ROW
# The K = 8 device is split in two halves on either side of the reference
# device, so both share one centroid.
set nmos {
    {XM_enb_n    sg13_lv_nmos 0.3 0.5 1 en_b    EN      VSS}
    {XM_eni_n    sg13_lv_nmos 0.3 0.5 1 en_i    en_b    VSS}
    {XM_offn     sg13_lv_nmos 0.3 0.5 1 vbn     en_b    VSS}
    {XM_ok_clr   sg13_lv_nmos 0.3 0.5 1 sense   en_b    VSS}
    {XM_sen_n    sg13_lv_nmos 0.3 0.5 1 sense_n sense   VSS}
    {XM_nor_a    sg13_lv_nmos 0.3 0.5 1 bias_ok sense_n VSS}
    {XM_nor_b    sg13_lv_nmos 0.3 0.5 1 bias_ok en_b    VSS}
    {XM_inj      sg13_lv_nmos 0.3 1   1 vbp     kick    inj}
    {XM_inj_en   sg13_lv_nmos 0.3 1   1 inj     en_i    vbn}
    {XM_kick_clr sg13_lv_nmos 0.3 15  1 kick    vbn     VSS}
    {XM_k8_a     sg13_lv_nmos 1.2 15  4 vbp     vbn     deg}
    {XM_ref      sg13_lv_nmos 0.3 15  1 vbn     vbn     VSS}
    {XM_k8_b     sg13_lv_nmos 1.2 15  4 vbp     vbn     deg}
    {XM_ok_sink  sg13_lv_nmos 0.3 30  1 sense   vbn     deg}
}
set low_nets {VSS EN en_b en_i vbn vbp deg kick inj sense sense_n bias_ok}
set y_nmos [expr {1.0 + [llength $low_nets] * $track_pitch}]
channel low [expr {$y_nmos - 0.6}] $low_nets
set x_nmos_end [row low 2.0 [expr {$y_nmos + 1.0}] $nmos]
tap_strip p 0 $y_nmos $x_nmos_end [expr {$y_nmos + 0.6}]
strap low VSS 1.0 [expr {$y_nmos + 0.3}]

# PMOS ROW
# The mirror pair is split into halves in the order dio, mir, mir, dio.
set pmos {
    {XM_enb_p    sg13_lv_pmos 0.6 0.5 1 en_b    EN      VDD}
    {XM_eni_p    sg13_lv_pmos 0.6 0.5 1 en_i    en_b    VDD}
    {XM_offp     sg13_lv_pmos 0.3 0.5 1 vbp     en_i    VDD}
    {XM_kick_set sg13_lv_pmos 0.3 0.5 1 kick    en_i    VDD}
    {XM_sen_p    sg13_lv_pmos 0.6 0.5 1 sense_n sense   VDD}
    {XM_nor_c    sg13_lv_pmos 1.2 0.5 1 nor_mid en_b    VDD}
    {XM_nor_d    sg13_lv_pmos 1.2 0.5 1 bias_ok sense_n nor_mid}
    {XM_ok_src   sg13_lv_pmos 0.3 13  1 sense   vbp     VDD}
    {XM_dio_a    sg13_lv_pmos 0.5 8   1 vbp     vbp     VDD}
    {XM_mir_a    sg13_lv_pmos 0.5 8   1 vbn     vbp     VDD}
    {XM_mir_b    sg13_lv_pmos 0.5 8   1 vbn     vbp     VDD}
    {XM_dio_b    sg13_lv_pmos 0.5 8   1 vbp     vbp     VDD}
}
set high_nets {VDD EN en_b en_i vbp vbn kick sense sense_n nor_mid bias_ok deg VSS}
set y_pmos [expr {$y_nmos + 5.0 + [llength $high_nets] * $track_pitch}]
channel high [expr {$y_pmos - 0.6}] $high_nets
set x_pmos_end [row high 2.0 [expr {$y_pmos + 1.0}] $pmos]
tap_strip n 1.0 $y_pmos [expr {$x_pmos_end - 1.0}] [expr {$y_pmos + 0.6}]
rect nwell 0.5 [expr {$y_pmos - 0.4}] [expr {$x_pmos_end - 0.5}] [expr {$y_pmos + 3.5}]
strap high VDD 1.5 [expr {$y_pmos + 0.3}]

# CAPACITORS
set y_cap [expr {$y_pmos + 4.0}]
set x [expr {$x_pmos_end + 2.0}]
set x [expr {[mim XC_vbp 30 30 $x $y_cap high vbp [expr {$x + 22.0}] VDD [expr {$x + 8.0}]] + 3.0}]
set x [expr {[mim XC_vbn 30 30 $x $y_cap high vbn [expr {$x + 22.0}] VSS [expr {$x + 8.0}]] + 3.0}]
set x [expr {[mim XC_kick 5 5 $x $y_cap high kick [expr {$x + 4.0}] VDD [expr {$x + 1.2}]] + 4.0}]

# DEGENERATION RESISTOR
# Fifty straight rppd bars of 43.4 um in series make the 2170 um of the
# schematic. Neighbouring bars are joined on Metal1 at alternate ends, so both
# ends of the chain land at the bottom.
set bars 50
device XR_deg rppd $x $y_cap w 0.5 l 43.4 nx $bars guard 0 vias 0 bar 0
for {set index 0} {$index < $bars - 1} {incr index} {
    set end [expr {$index % 2 ? "R2" : "R1"}]
    lassign $pins(XR_deg.${end}_$index) x1 y1
    lassign $pins(XR_deg.${end}_[expr {$index + 1}]) x2 y2
    rect metal1 [expr {$x1 - 0.2}] [expr {$y1 - 0.145}] [expr {$x2 + 0.2}] [expr {$y1 + 0.145}]
}
foreach {index net} [list 0 deg [expr {$bars - 1}] VSS] {
    lassign $pins(XR_deg.R2_$index) xr yr
    rect metal1 [expr {$xr - 0.23}] [expr {$yr - 0.2}] [expr {$xr + 0.23}] [expr {$yr + 0.2}]
    rect via1 [expr {$xr - 0.1}] [expr {$yr - 0.1}] [expr {$xr + 0.1}] [expr {$yr + 0.1}]
    drop high $net $xr $yr
}

# RISERS
set x_riser [expr {max($x_nmos_end, $x + $bars) + 2.0}]
foreach net {EN en_b en_i vbn vbp deg kick sense sense_n bias_ok VSS} {
    riser $net $x_riser {low high}
    set x_riser [expr {$x_riser + $drop_space + 0.1}]
}

tracks low {VSS EN en_i vbn vbp bias_ok}
tracks high {VDD}
