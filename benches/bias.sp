KOMLET bias start-up, supply current and loop gain

* SUPPLY AND LOADS
* Three copies of xo_bias: an enable step, a supply ramp with EN tied high, and an AC
* copy for the loop gain. Each drives four PMOS and two NMOS unit mirrors, about what
* the core, squarer, detector and comparator hang on vbp and vbn, and the top level's
* 3 pF MIMs on each line.
.param cbreak=1e-18

.subckt loads VDD VSS vbp vbn probe
XMp1 probe vbp VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1
XMp2 sink vbp VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1
XMp3 sink vbp VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1
XMp4 sink vbp VDD VDD sg13_lv_pmos w=1u l=8u ng=1 m=1
XMd1 probe_in probe_in VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMd2 sink sink VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
Vprobe probe probe_in 0
XMn1 source vbn VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1 m=1
XMn2 source vbn VSS VSS sg13_lv_nmos w=0.3u l=15u ng=1 m=1
XMs1 source source VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
* the top level's decoupling MIMs on the two lines
XCp vbp VDD cap_cmim w=45u l=45u m=1
XCn vbn VSS cap_cmim w=45u l=45u m=1
.ends

* ENABLE STEP
* EN rises at 20 us through 10 kohm and 1 pF, a 22 ns 10-90% edge.
Vsupply_a VDD_a 0 {vdd}
Vidd_a VDD_a bias_supply_a 0
Ven_a en_source_a 0 pwl(0 0 20u 0 20.001u {vdd})
Ren_a en_source_a EN_a 10k
Cen_a EN_a 0 1p
Xbias_a bias_supply_a 0 EN_a vbp_a vbn_a en_i_a bias_ok_a xo_bias
Xloads_a VDD_a 0 vbp_a vbn_a probe_a loads

* SUPPLY RAMP
Vsupply_b VDD_b 0 pwl(0 0 100u {vdd})
Xbias_b VDD_b 0 VDD_b vbp_b vbn_b en_i_b bias_ok_b xo_bias
Xloads_b VDD_b 0 vbp_b vbn_b probe_b loads

* LOOP GAIN
* A test current into vbn, with vbp free and then shunted to VDD by a capacitor that is
* open at DC, gives Z_closed and Z_open at vbn, and T = 1 - Z_open / Z_closed.
Vsupply_c VDD_c 0 {vdd}
Xbias_c VDD_c 0 VDD_c vbp_c vbn_c en_i_c bias_ok_c xo_bias
Xloads_c VDD_c 0 vbp_c vbn_c probe_c loads
Itest 0 vbn_c dc 0 ac 1n
Cbreak vbp_c VDD_c {cbreak}
.nodeset v(vbp_c)={vdd-0.45} v(vbn_c)=0.37

.option method=gear reltol=1e-4

.control
set num_threads=1
let failed = 0

* LOOP GAIN
op
let iref_c = i(v.xloads_c.vprobe)
if iref_c < 20n
  echo "error: the loop-gain copy sits at $&iref_c A, not at its operating point"
  let failed = 1
end
ac dec 20 1 100meg
let z_closed = v(vbn_c)/1n
alterparam cbreak=1
reset
op
ac dec 20 1 100meg
let z_open = v(vbn_c)/1n
let gain = mag(1 - z_open/ac1.z_closed)
let loop_gain = vecmax(gain)
set loop_gain = "$&loop_gain"

* START-UP AND CURRENTS
save v(VDD_a) v(EN_a) v(bias_ok_a) v(bias_ok_b) v(VDD_b) i(v.xloads_a.vprobe) i(v.xloads_b.vprobe) i(vidd_a)
tran 20n 600u
let iref_a = i(v.xloads_a.vprobe)
let iref_b = i(v.xloads_b.vprobe)
let idd_a = i(vidd_a)
let half = vecmax(v(VDD_a))/2
let t_edge = 0
let t_enable = 0
let t_ramp = 0
let t_ok = 0
let i_final_a = 0
let i_final_b = 0
let idd_final = 0
let idd_off = 0
let ok_before = 1
meas tran i_final_a avg iref_a from=550u to=600u
meas tran i_final_b avg iref_b from=550u to=600u
meas tran idd_final avg idd_a from=550u to=600u
meas tran idd_off avg idd_a from=10u to=19u
meas tran ok_before max v(bias_ok_a) from=1u to=19u
meas tran t_edge when v(EN_a)=half rise=1
meas tran t_enable when iref_a={0.9*i_final_a} rise=1
meas tran t_ramp when iref_b={0.9*i_final_b} rise=1
meas tran t_ok when v(bias_ok_a)=half rise=1

if i_final_a < 20n | i_final_b < 20n
  echo "error: reference current $&i_final_a A after enable, $&i_final_b A after the ramp"
  let failed = 1
end
if t_edge <= 0 | t_enable <= t_edge | t_ramp <= 0 | t_ok <= t_edge
  echo "error: no start-up crossing (edge $&t_edge, enable $&t_enable, ramp $&t_ramp, bias_ok $&t_ok)"
  let failed = 1
end
if ok_before > half
  echo "error: bias_ok was high before enable"
  let failed = 1
end

if failed = 0
  let start_enable_us = (t_enable - t_edge)*1e6
  let start_ramp_us = t_ramp*1e6
  let start_us = max(start_enable_us, start_ramp_us)
  let bias_ok_us = (t_ok - t_edge)*1e6
  let iref_na = i_final_a*1e9
  let idd_na = idd_final*1e9
  let idd_off_na = idd_off*1e9
  echo "loop_gain = $loop_gain"
  echo "start_enable_us = $&start_enable_us"
  echo "start_ramp_us = $&start_ramp_us"
  echo "start_us = $&start_us"
  echo "bias_ok_us = $&bias_ok_us"
  echo "iref_na = $&iref_na"
  echo "idd_na = $&idd_na"
  echo "idd_off_na = $&idd_off_na"
else
  quit 1
end
.endc
.end
