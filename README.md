# KOMLET

KOMLET is a 32.768 kHz Pierce crystal oscillator hard IP on IHP SG13G2 for the
real-time clock of a wearable patch that is power-cycled often. Its main figure
is start-up time. The oscillator starts on a light 1.5 pF load, where the core's
negative resistance is high and the envelope grows fast. Once a peak detector
sees the amplitude pass a fixed threshold, a small controller closes one of 64
bank branches on each pin per divided clock cycle, which takes the load to the
crystal's rated 3.7 pF. The IP then settles at no more than 1.5 uA.

```
EN ---> xo_bias ---> vbp, vbn, en_i to every analog block, bias_ok to dal_ctrl

XIN --+-- xo_pierce gate ---- Rf (pseudo-resistor) ---- xo_pierce drain --+-- XOUT
      |                                                                  |
      +-- bank, 64 units <--- load_n[63:0] ---+---> bank, 64 units ------+
      |                                       |
      +-- xo_squarer ---> CLK ----------------|------------------------------> CLK
      |                    |                  |
      |                    v                  |
      +-- xo_detector --> vpk, vth --> xo_comparator --> trip --> dal_ctrl --+--> load_n[63:0]
                                       (strobed by CLK)          (CLK / 2)  +--> READY
```

The squarer's start window (the net window) also clears the comparator's
flip-flop, so trip stays low until the first CLK edge after it.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), 0 to 70 C |
| EN | input | enable, active high; low powers every block down, resets the controller and holds both pins at VSS |
| XIN, XOUT | analog | crystal pins (core gate and drain) |
| CLK | output | 32.768 kHz rail-to-rail clock |
| READY | output | high once all 64 branches are closed |

## Results

The figures come from the schematic netlists (xschem, with estimated wire
loads) unless a row says extracted or model. Each names its run: "CI" is
`.ci/run` in a clean clone of commit 44affce, and "sim" is `signoff sim
signoff/komlet.toml BENCH --corner C` on the committed cells. Rows that are not met are listed in
`signoff/pending` with their reasons.

| Row | Figure | tt | ss | ff | Limit | Run, state |
|---|---|---|---|---|---|---|
| rn_3p7 | rn.rn_3p7_kohm | 595.6 | 484.7 | 706.0 | at least 300 kohm | CI, met |
| rn_1p5 | rn.rn_1p5_kohm | 959.0 | 978.6 | 843.3 | at least 600 kohm | CI, met |
| load_final | rn.cl_final_pf | 3.7548 | 3.9215 | 3.4357 | 3.626 to 3.774 pF at tt | CI, met (at the settled amplitude; small-signal 3.2738, 3.6236 and 2.8658) |
| bias_startup | bias.start_us | 299.1 | 368.6 | 180.5 | at most 500 us | CI, met |
| bias_loop | bias.loop_gain | 0.497 | 0.494 | 0.509 | at most 0.7 | CI, met |
| threshold, threshold_floor | trip.threshold_ratio | 0.4050 | 0.3713 | 0.5284 | 0.3 to 0.8 | CI, met |
| threshold_ceiling, settled_minimum | trip.threshold_mv, trip.settled_mv | 223.4, 551.7 | 202.3, 544.9 | 274.4, 519.2 | at most 300, at least 375 mV | CI, met |
| zero_margin | trip.zero_margin_mv | 151.0 | 140.9 | 161.9 | at least 0 mV | CI, met |
| trip_ramp_edges, trip_ramp_to_sample | trip.trip_edges, trip.trip_to_sample_us | 1, 15.84 | 1, 17.64 | 1, 13.33 | exactly 1, at least 5 us | CI, met |
| threshold_mismatch, threshold_floor_mismatch | 20 samples at tt | ratio 0.3624 to 0.4233 | | | 0.3 to 0.8 | CI, met |
| startup_ratio | model.startup_ratio | 0.7743 | 0.6689 | 0.9353 | at most 0.7 | model, CI; not met at tt and ff |
| growth_agreement | model.growth_error_pct | +0.73 | +0.02 | +0.45 | within 15% | model against transistors, CI; met |
| clock rows | clock bench at 45 mV, 70 mV, 0.7 V and 1 V | 33 edges, 100.2%, 0% | 33 edges, 100.3 to 100.4%, 0% | 33 edges, 100.0%, 0% | 32 or 33 edges, 90% and 10% of VDD | CI, met in all 12 cases |
| main_function_typ, dal rows | dal bench | trip 0.707 ms, ramp from 1.397 ms, READY at 5.242 ms, 64 branches | trip 0.953 ms, ramp from 1.368 ms, READY at 5.214 ms, 64 branches | trip 0.805 ms, ramp from 1.363 ms, READY at 5.209 ms, 64 branches | trip and 64 branches | CI, met |
| dal project rows | trip_edges, trip_to_sample_us, bias_ripple_mv, bottom_open_mv, idd_settled_ua | 1, 16.33, 1.048, 1417, 0.689 | 1, 18.77, 1.674, 1496, 0.401 | 1, 9.61, 1.529, 1591, 1.198 | 1, at least 5, at most 2, at most 20, at most 1.5 (tt) | CI; bottom_open missed at every corner, the others met |
| XIN's DC shift over the ramp (printed, no limit) | dal.xin_shift_mv | -149.9 | -220.8 | -90.2 | none | CI (dal post log) |
| rest rows | rest bench, three cases | no trip, no branch, 26 warm edges | no trip, no branch, 26 warm edges | no trip, no branch, 27 warm edges | no trip, no branch, 20 edges | CI, met |
| reenable rows | reenable bench, EN low for 0.4 ms in the ramp | READY 5.111 and 5.065 ms after the re-enable with 0.5 uA left, 64 branches (phases 0 and 2); 666.9 to 671.5 kohm with half the current left (four phases) | | | READY, 64 branches; at least 300 kohm (tt) | CI, met |
| rn_3p7_core | rn_core.rn_3p7_kohm, extracted | 598.2 | 495.8 | 698.1 | at least 300 kohm | CI (`signoff/komlet_core.toml`), met, SIGNOFF PASS |

trip.settled_mv is the XIN amplitude that the trip bench's search for
|R_N| = ESR reads 2 cycles after each drive step, before the pins' DC has
settled through the slow Rf, so it lies below the steady-state amplitude
(held drives gave about 25% more at ss and 12% more at ff, design runs).
The threshold ratio is taken against the same reading.

The clock bench's twelve cases run clean with the kit's model, with every
MOS sg13_lv (design notes, thin-oxide squarer and comparator). Over 16
amplitudes at each corner (48 design runs, schematic) the bench gave 33 edges in 47
runs and stopped once, at ss and 0.15 V, which is listed in
`signoff/pending`; the former cells, with thick-oxide devices on the
squarer's and comparator's high-impedance gates, ran all 48. In the CI run of commit e3e448a two of the 20 mismatch
samples of the trip bench read a threshold ratio of 0: the squarer's input
bias clamped in1's peak after a large swing, so CLK stopped (design notes,
convergence of the clock path). With in1's bias bounded both ways, the
whole circuit also reaches READY at tt.

The CI run of commit 44affce (clean clone, empty HOME, run here) exited 0
in 61 minutes of wall time on 8 cores and 402 CPU minutes (user time),
within the two hours that CI allows and over the review's aim of 150 CPU
minutes. The whole circuit reached READY with 64 branches at tt, ss and ff,
and every figure in the table above comes from it. signoff/komlet.toml
ended in SIGNOFF OPEN with 39 of its 41 spec items passed (2896 s):
startup_ratio and dal_bottom_open miss and are listed in `signoff/pending`.
All three planted faults were caught (744 s).
signoff/komlet_core.toml ended in SIGNOFF PASS. The tests gave 204 passed,
0 failed. Wall times from each run's first file to its last: the dal bench
11.8, 11.9 and 12.1 minutes at tt, ss and ff, the rn bench with its held
drive 13.8, 14.6 and 13.6, the model bench 6.8, 17.4 and 6.8, the
re-enable cases 19.2 and 18.4 (to READY) and 12.6 to 12.8 (half the current
left), the trip bench 5.5 to 6.3 a run, a rest case 1.5 to 3.6 and a clock
case about 2.5. ngspice runs on one thread, so these wall times bound the
CPU time of each run from above. The CI run of commit 9aba790, on the former
cells, took 101 minutes of wall time and 680 CPU minutes on the same kind of
machine; the benches' own time points were not compared, so how much of the
difference is the cells and how much the machine's load is not known. The
CI run of the submission at commit 291dac9, with the rn bench on SPARSE and
the crystal benches at T/400, did not finish within its two hours (design
notes, CI over its two hours, a second time).

The layout-rule script (`make rules`) reads no LU.b and no wide-spacing
violation on the three drawn cells. On a copy of the kit's models with the
PSP gate current off (`make diagnostics`, a diagnostic and never a sign-off
figure), the first cut's clock path gave 33 CLK edges at full swing in all 12
cases.

The crossed-corner table (`make crossings`, doc/crossings.rst) was made at
commit aefbfb3 on the schematic, before the top level's bias-line MIMs.
It lists three misses, which are in `signoff/pending`: load_final (a tt row,
then read small-signal with the 7.0 um unit) at the MIM's bcs and wcs ends, a clock-bench stop at ss 1.32 V 0 C and
0.7 V, and a 315 mV trip threshold at ff 1.08 V 70 C. At ff 1.08 V 70 C the
rn bench prints no figure, because its AC operating point there is not the
state of the enabled circuit; an enabled transient there shows the core's
negative resistance (design notes).

The warm restart (`make restart`, outside CI; the dal deck with the crystal
at 1 uA of motional current at enable, tt, schematic, commit 2a84f91)
reached READY at 5.241 ms with all 64 branches closed, tripped at 0.676 ms,
and trip changed once before branch 0 closed. The pins went 473.1 mV beyond
the rails (XIN 1.673 V peak, on its ESD diode). The bias lines rippled by
2.494 mV over the ramp and the open bottom plates reached 1886 mV in this
case, which carries no row. The run took 37 minutes of wall time on a
machine loaded by a CI run.

## Getting started

From the repository root:

```
make sim BENCH=dal CORNER=tt   # the whole circuit from enable at the typical corner
make test                      # the project's own tests
make model CORNER=ss           # the real-number model and its tables at one corner
make logic                     # the controller's bench and reset test
make layout rules              # the drawn core and our own LU.b and spacing check
make diagnostics               # clock and dal benches on a SWIGATE-free model copy
make restart                   # the warm restart at tt, outside CI
make crossings                 # rn, bias, clock and trip at the crossed corners
make curves                    # the datasheet's plots from a sign-off run
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.
`make flow` takes the controller through the stock flow, and `make rules`
measures LU.b and the wide-line spacing rules on the drawn cells in
build/layout.

The project needs these tools, which the machine image provides: ngspice 45
with XSPICE d_cosim and Icarus Verilog, xschem, Tcl 8.6, GNU make and the IHP
SG13G2 kit under `$PDK_ROOT`. It also needs `signoff`, the sign-off command of
this design environment. `signoff run` ends with one verdict line, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells (schematics and symbols); the wired schematics were drawn from the placements in `xschem/draft/` by `scripts/draft_schematic.tcl`, which reads a cell's earlier label-joined schematic for its devices; the squarer and the comparator were drawn again that way for their new devices; the squarer's preset timer was added to its schematic directly, so its draft lacks those five devices, and its window timer's gate was moved from vbph to vbp there directly; the other cells are edited directly |
| `spice/` | the bank (typed out by `spice/gen_bank.tcl`), the controller's mixed-signal wrapper (typed out by `spice/gen_dal_ctrl.tcl`) and the top level `komlet` |
| `rtl/` | the controller `dal_ctrl` in SystemVerilog |
| `model/` | the real-number model of the oscillator's envelope |
| `benches/` | ngspice testbenches and the crystal's bench model |
| `scripts/` | netlisting and our own measurement scripts |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | the project's tests, their inputs and planted faults |
| `layout/` | Magic scripts that draw xo_bias, xo_pierce and xo_detector |
| `flow/` | the controller through the kit's stock OpenROAD flow |
| `crossings/` | the configuration with the crossed corners |
| `doc/` | datasheet, design review, design notes, crossed corners, plots |
