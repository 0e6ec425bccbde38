KOMLET clock path: bias, squarer, detector and comparator strobed by CLK

* SUPPLY AND ENABLE
.param amp=0.07
Vsupply VDD 0 {vdd}
Ven en_source 0 pwl(0 0 10u 0 10.01u {vdd})
Ren en_source EN 10k
Cen EN 0 1p
Xbias VDD 0 EN vbp vbn en_i bias_ok xo_bias

* XIN
* The sine rides on vbn, the level that the core's gate sits at, and reaches
* the pin through the source impedance of the crystal's pin capacitance.
Emid mid 0 vbn 0 1
Vsine src mid sin(0 {amp} 32768)
Rsource src XIN 10k
Cpin XIN 0 2.6p
Xesd_p VDD XIN 0 diodevdd_2kv
Xesd_n VDD XIN 0 diodevss_2kv

* CLOCK PATH
Xsquarer VDD 0 XIN vbp vbn en_i CLK window xo_squarer
Xdetector VDD 0 XIN vbp vbn en_i vpk vth xo_detector
Xcomparator VDD 0 CLK vpk vth vbp vbn en_i trip window xo_comparator
Xclk_load clk_next CLK VDD 0 sg13g2_inv_1
Cw_clk CLK 0 20f

.option method=gear reltol=1e-4
.save v(XIN) v(CLK) v(trip)
.tran 10n 5m 0 0.2u

.control
set num_threads=1
run
wrdata clock_wave.txt v(XIN) v(CLK)
wrdata clock_trip.txt v(XIN) v(trip)
.endc
.end
