KOMLET from rest, supply ramp and warm restart, no trip expected

.include $ROOT/spice/komlet.spice
.include $ROOT/benches/crystal.spice
.include $ROOT/benches/timestep.inc

* CASES
* One case a run, chosen by the parameter case.
* case 1 (cold): EN steps up, crystal at rest
* case 2 (ramp): supply ramp of 100 us with EN tied to the supply
* case 3 (warm): EN steps up while the crystal still rings at 10% of its
*                settled motional current, as after a short power-down
.param fs=32768
.param case=1
.param im_warm=15n
.param t_en={5/fs}
.param ramp={case == 2 ? 1 : 0}
vsupply VDD 0 PWL(0 {ramp ? 0 : vdd} 100u {vdd})
vloads VDD_LOADS 0 {vdd}
ven en_source 0 PWL(0 0 {ramp ? 100u : t_en} {ramp ? vdd : 0} {ramp ? 101u : t_en + 10n} {vdd})
ren en_source EN 1k

* DEVICE AND LOADS
xdut VDD 0 EN XIN XOUT CLK READY komlet
xcrystal XIN XOUT crystal im0={case == 3 ? im_warm : 0} gear_loss={gear_loss}
xboard XIN XOUT VDD 0 board
xclk_load clk_next CLK VDD_LOADS 0 sg13g2_inv_1
xready_load ready_next READY VDD_LOADS 0 sg13g2_inv_1
Cw_clk CLK 0 20f
Cw_ready READY 0 20f

.save v(XIN) v(CLK) v(READY) v(xdut.trip)
.include $ROOT/benches/bank_gates.inc
.option interp
.tran {1/(fs*200)} 2m 0 {tmax}

.control
set num_threads=1
run

* trip asserted at any time of the run
let trip_high = v(xdut.trip) gt 0.6
let trips = vecmax(trip_high)

* branches closed at any time, bank by bank
let branches_in = 0
let branches_out = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  * both pins' switches of a unit share this gate node
  let gate_in = v(xdut.xbank.xunit{$unit}.close)
  let gate_out = v(xdut.xbank.xunit{$unit}.close)
  let closed_in = gate_in gt 0.6
  let closed_out = gate_out gt 0.6
  let branches_in = branches_in + vecmax(closed_in)
  let branches_out = branches_out + vecmax(closed_out)
end

echo "trips = $&trips" > rest_events.txt
echo "branches_in = $&branches_in" >> rest_events.txt
echo "branches_out = $&branches_out" >> rest_events.txt
wrdata rest_wave.txt v(XIN) v(CLK)
.endc
.end
