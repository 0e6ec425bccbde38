KOMLET whole circuit from enable, crystal pre-charged

.include $ROOT/spice/komlet.spice
.include $ROOT/benches/crystal.spice
.include $ROOT/benches/timestep.inc

* STIMULUS
* The burst that pre-charges the crystal runs while EN is low and the pins are
* held at VSS, and EN rises after it through a real edge. 550 nA of motional
* current is about where the trip bench's search for |R_N| = ESR ends at every
* corner (536 to 565 mV on XIN, read 2 cycles after each drive step, before
* the pins' DC settles, so below the steady-state amplitude), and the ramp
* starts right after the blanking; the trip bench's slow ramp covers a trip
* on a growing envelope.
.param fs=32768
.param im0=550n
.param t_en={5/fs}
vsupply VDD 0 {vdd}
vloads VDD_LOADS 0 {vdd}
ven en_source 0 PULSE(0 {vdd} {t_en} 10n 10n 1 2)
ren en_source EN 1k

* DEVICE AND LOADS
xdut VDD 0 EN XIN XOUT CLK READY komlet
xcrystal XIN XOUT crystal im0={im0} gear_loss={gear_loss}
xboard XIN XOUT VDD 0 board
xclk_load clk_next CLK VDD_LOADS 0 sg13g2_inv_1
xready_load ready_next READY VDD_LOADS 0 sg13g2_inv_1
Cw_clk CLK 0 20f
Cw_ready READY 0 20f

.save v(XIN) v(CLK) v(READY) i(vsupply) v(xdut.trip) v(xdut.load_n0) v(xdut.vbp) v(xdut.vbn)
.include $ROOT/benches/bank_gates.inc
.option interp
.tran {1/(fs*200)} 20m 0 {tmax}

.control
set num_threads=1

* RUN
* Stop at READY, then ten more cycles; a run that never gets there ends at 20 ms.
stop when v(READY) > 0.6
run
let t_stop = time[length(time) - 1]
let ready_wave = v(READY)
let ready_now = ready_wave[length(ready_wave) - 1]
* Resume only a run that stopped at READY. Resuming a run that ended or
* aborted starts the controller's Icarus process a second time, which it
* refuses, and ngspice then hangs.
if ready_now > 0.6
  let t_end = t_stop + 10/32768
  delete all
  stop when time > $&t_end
  resume
end
let t_last = time[length(time) - 1]

* EVENTS
let t_trip = -1
let t_ramp_start = -1
let t_ready = -1
meas tran t_trip when v(xdut.trip)=0.6 rise=1
meas tran t_ramp_start when v(xdut.load_n0)=0.6 fall=1
meas tran t_ready when v(READY)=0.6 rise=1

* CLOSED BRANCHES
* A branch is closed when its switch gate is high at the end, counted bank by bank.
let branches_in = 0
let branches_out = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  * both pins' switches of a unit share this gate node
  let gate_in = v(xdut.xbank.xunit{$unit}.close)
  let gate_out = v(xdut.xbank.xunit{$unit}.close)
  if gate_in[length(gate_in) - 1] > 0.6
    let branches_in = branches_in + 1
  end
  if gate_out[length(gate_out) - 1] > 0.6
    let branches_out = branches_out + 1
  end
end

* BIAS RIPPLE AND OPEN BOTTOM PLATES
* Both are read over the ramp, so a run that never reached READY writes -1. A
* unit's bottom plate is judged in the oscillator cycle before its gate rises.
let bias_ripple_mv = -1
let bottom_open_mv = -1
if t_ready > 0
  meas tran vbp_pp pp v(xdut.vbp) from=$&t_ramp_start to=$&t_ready
  meas tran vbn_pp pp v(xdut.vbn) from=$&t_ramp_start to=$&t_ready
  let bias_ripple_mv = 1e3 * vbp_pp
  if vbn_pp > vbp_pp
    let bias_ripple_mv = 1e3 * vbn_pp
  end
  let bottom_open_mv = 0
  foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let t_close = -1
    meas tran t_close when v(xdut.xbank.xunit{$unit}.close)=0.6 rise=1
    if t_close > 0
      let t_before = t_close - 1/32768
      foreach plate bottom_in bottom_out
        meas tran plate_max max v(xdut.xbank.xunit{$unit}.{$plate}) from=$&t_before to=$&t_close
        meas tran plate_min min v(xdut.xbank.xunit{$unit}.{$plate}) from=$&t_before to=$&t_close
        if 1e3 * plate_max > bottom_open_mv
          let bottom_open_mv = 1e3 * plate_max
        end
        if -1e3 * plate_min > bottom_open_mv
          let bottom_open_mv = -1e3 * plate_min
        end
      end
    end
  end
end

* SETTLED CURRENT
let t_settle = t_last - 8/32768
meas tran idd_avg avg i(vsupply) from=$&t_settle to=$&t_last
let idd_settled_ua = -idd_avg*1e6
echo "idd_settled_ua = $&idd_settled_ua"

echo "t_trip = $&t_trip" > dal_events.txt
echo "t_ramp_start = $&t_ramp_start" >> dal_events.txt
echo "t_ready = $&t_ready" >> dal_events.txt
echo "t_last = $&t_last" >> dal_events.txt
echo "branches_in = $&branches_in" >> dal_events.txt
echo "branches_out = $&branches_out" >> dal_events.txt
echo "bias_ripple_mv = $&bias_ripple_mv" >> dal_events.txt
echo "bottom_open_mv = $&bottom_open_mv" >> dal_events.txt
wrdata dal_wave.txt v(XIN) v(CLK)
wrdata dal_trip.txt v(xdut.trip) v(CLK)
.endc
.end
