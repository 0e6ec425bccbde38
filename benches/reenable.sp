KOMLET re-enabled in the middle of the ramp while the crystal still rings

.include $ROOT/spice/komlet.spice
.include $ROOT/benches/crystal.spice
.include $ROOT/benches/timestep.inc

* STIMULUS
* The crystal is pre-charged while EN is low, as in the dal bench, and the
* ramp is under way when EN falls at t_off. EN is low for 0.4 ms and rises
* again at one of four points a quarter crystal cycle apart (phase 0 to 3),
* so the pins are released at different points of the motional current.
* With keep below 1 the crystal also loses motional current while EN is low,
* as over a long power-down, and the run ends 3 ms after the re-enable: at
* half the current XIN swings about 180 mV once the core runs, below the trip,
* so the core must grow the envelope again.
.param fs=32768
.param im0=500n
.param phase=0
.param keep=1
.param quarter_cycles={phase}
.param t_en={5/fs}
.param t_off=2.6m
.param t_on={t_off + 0.4m + quarter_cycles/(4*fs)}
.param t_end={keep < 1 ? t_on + 3m : t_on + 8m}
vsupply VDD 0 {vdd}
vloads VDD_LOADS 0 {vdd}
ven en_source 0 PWL(0 0 {t_en} 0 {t_en + 10n} {vdd} {t_off} {vdd} {t_off + 10n} 0 {t_on} 0 {t_on + 10n} {vdd})
ren en_source EN 1k

* DEVICE AND LOADS
xdut VDD 0 EN XIN XOUT CLK READY komlet
xcrystal XIN XOUT crystal im0={im0} keep={keep} keep_from={t_off} keep_to={t_on} gear_loss={gear_loss}
xboard XIN XOUT VDD 0 board
xclk_load clk_next CLK VDD_LOADS 0 sg13g2_inv_1
xready_load ready_next READY VDD_LOADS 0 sg13g2_inv_1
Cw_clk CLK 0 20f
Cw_ready READY 0 20f

.save i(l.xcrystal.lm) v(VDD) v(XIN) v(XOUT) v(CLK) v(READY) v(EN) v(xdut.trip) v(xdut.load_n0)
.include $ROOT/benches/bank_gates.inc
.option interp
.tran {1/(fs*200)} {t_end} 0 {tmax}

.control
set num_threads=1

* RUN
* READY can only rise after the re-enable, since EN falls before the first
* ramp ends. Stop there and run ten more cycles; a run that never gets there
* ends at t_end.
stop when v(READY) > 0.6
run
let t_stop = time[length(time) - 1]
let ready_wave = v(READY)
let ready_now = ready_wave[length(ready_wave) - 1]
if ready_now > 0.6
  let t_more = t_stop + 10/32768
  delete all
  stop when time > $&t_more
  resume
end
let t_last = time[length(time) - 1]

* EVENTS
* EN rises first at t_en and again at the re-enable.
let t_on = -1
let t_ready = -1
meas tran t_on when v(EN)=0.6 rise=2
meas tran t_ready when v(READY)=0.6 rise=1
let ready = 0
let ready_ms = -1
if t_ready > t_on
  let ready = 1
  let ready_ms = (t_ready - t_on)*1e3
end
if t_ready > 0
  if t_ready < t_on
    echo "error: READY rose at $&t_ready s, before the re-enable"
    quit 1
  end
end

* CLOSED BRANCHES
* Both pins' switches of a unit share one gate node.
let branches_closed = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let gate = v(xdut.xbank.xunit{$unit}.close)
  if gate[length(gate) - 1] > 0.6
    let branches_closed = branches_closed + 1
  end
end

* GROWTH AFTER THE RE-ENABLE
* The motional current's peak in one cycle 1 ms after the re-enable, once the
* core runs, and in the cycle that ends 2 ms later. The growth rate is read as
* the negative resistance that the crystal sees, ESR + 2 Lm x rate, with the
* crystal's own ESR and Lm.
let lm = 1/(4*pi^2*32768^2*2.5e-15)
let motional = abs(l.xcrystal.lm#branch)
let t_early = t_on + 1m
let t_early_end = t_early + 1/32768
let t_late = t_on + 3m - 1/32768
let t_late_end = t_on + 3m
meas tran im_early max motional from=$&t_early to=$&t_early_end
meas tran im_late max motional from=$&t_late to=$&t_late_end
let growth_per_s = ln(im_late/im_early)/(t_late - t_early)
let rn_kohm = (60e3 + 2*lm*growth_per_s)/1e3

* PINS AFTER THE RE-ENABLE
meas tran vdd_level avg v(VDD)
meas tran xin_max max v(XIN) from=$&t_on to=$&t_last
meas tran xin_min min v(XIN) from=$&t_on to=$&t_last
meas tran xout_max max v(XOUT) from=$&t_on to=$&t_last
meas tran xout_min min v(XOUT) from=$&t_on to=$&t_last
let excursion_mv = 0
let above = xin_max - vdd_level
if xout_max - vdd_level > above
  let above = xout_max - vdd_level
end
let below = -xin_min
if -xout_min > below
  let below = -xout_min
end
if above > excursion_mv/1e3
  let excursion_mv = 1e3*above
end
if below > excursion_mv/1e3
  let excursion_mv = 1e3*below
end

echo "growth_per_s = $&growth_per_s"
echo "rn_kohm = $&rn_kohm"
echo "ready = $&ready"
echo "branches_closed = $&branches_closed"
echo "ready_ms = $&ready_ms"
echo "pin_excursion_mv = $&excursion_mv"
wrdata reenable_wave.txt v(XIN) v(XOUT) v(CLK) v(xdut.trip) v(READY)
.endc
.end
