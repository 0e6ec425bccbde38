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
`.ci/run` in a clean clone of commit 9aba790, and "sim" is `signoff sim
signoff/komlet.toml BENCH --corner C` on the committed cells. Rows that are not met are listed in
`signoff/pending` with their reasons.

| Row | Figure | tt | ss | ff | Limit | Run, state |
|---|---|---|---|---|---|---|
| rn_3p7 | rn.rn_3p7_kohm | 599.7 | 488.7 | 705.2 | at least 300 kohm | CI, met |
| rn_1p5 | rn.rn_1p5_kohm | 961.5 | 987.8 | 837.4 | at least 600 kohm | CI, met |
| load_final | rn.cl_final_pf | 3.7523 | 3.9265 | 3.4311 | 3.626 to 3.774 pF at tt | CI, met (at the settled amplitude; small-signal 3.2677, 3.6204 and 2.8589) |
| bias_startup | bias.start_us | 299.1 | 368.6 | 180.5 | at most 500 us | CI, met |
| bias_loop | bias.loop_gain | 0.497 | 0.494 | 0.509 | at most 0.7 | CI, met |
| threshold, threshold_floor | trip.threshold_ratio | 0.4045 | 0.3734 | 0.5285 | 0.3 to 0.8 | CI, met |
| threshold_ceiling, settled_minimum | trip.threshold_mv, trip.settled_mv | 223.7, 552.9 | 204.1, 546.6 | 275.5, 521.2 | at most 300, at least 375 mV | CI, met |
| zero_margin | trip.zero_margin_mv | 151.0 | 140.9 | 162.0 | at least 0 mV | CI, met |
| trip_ramp_edges, trip_ramp_to_sample | trip.trip_edges, trip.trip_to_sample_us | 1, 16.10 | 1, 16.71 | 1, 9.62 | exactly 1, at least 5 us | CI, met |
| threshold_mismatch, threshold_floor_mismatch | 20 samples at tt | ratio 0.3626 to 0.4226 | | | 0.3 to 0.8 | CI, met |
| startup_ratio | model.startup_ratio | 0.7743 | 0.6689 | 0.9353 | at most 0.7 | model, CI; not met at tt and ff |
| growth_agreement | model.growth_error_pct | +0.73 | +0.02 | +0.45 | within 15% | model against transistors, CI; met |
| clock rows | clock bench at 45 mV, 70 mV, 0.7 V and 1 V | 33 edges, 100.2%, 0% | 33 edges, 100.5 to 100.6%, 0% | 33 edges, 100.1%, 0% | 32 or 33 edges, 90% and 10% of VDD | CI, met in all 12 cases |
| main_function_typ, dal rows | dal bench | trip 0.738 ms, ramp from 1.428 ms, READY at 5.274 ms, 64 branches | trip 0.708 ms, ramp from 1.461 ms, READY at 5.307 ms, 64 branches | trip 0.439 ms, ramp from 1.302 ms, READY at 5.148 ms, 64 branches | trip and 64 branches | CI, met |
| dal project rows | trip_edges, trip_to_sample_us, bias_ripple_mv, bottom_open_mv, idd_settled_ua | 1, 17.09, 1.045, 1416, 0.605 | 1, 14.65, 1.695, 1495, 0.352 | 1, 9.16, 1.526, 1591, 0.953 | 1, at least 5, at most 2, at most 20, at most 1.5 (tt) | CI; bottom_open missed at every corner, the others met |
| XIN's DC shift over the ramp (printed, no limit) | dal.xin_shift_mv | -150.6 | -223.3 | -92.4 | none | CI (dal post log) |
| rest rows | rest bench, three cases | no trip, no branch, 26 warm edges | no trip, no branch, 26 warm edges | no trip, no branch, 26 warm edges | no trip, no branch, 20 edges | CI, met |
| reenable rows | reenable bench, EN low for 0.4 ms in the ramp | READY 5.020 and 5.127 ms after the re-enable with 0.5 uA left, 64 branches (phases 0 and 2); 668.4 to 674.3 kohm with half the current left (four phases) | | | READY, 64 branches; at least 300 kohm (tt) | CI, met |
| rn_3p7_core | rn_core.rn_3p7_kohm, extracted | 598.2 | 495.8 | 698.1 | at least 300 kohm | CI (`signoff/komlet_core.toml`), met, SIGNOFF PASS |

trip.settled_mv is the XIN amplitude that the trip bench's search for
|R_N| = ESR reads 2 cycles after each drive step, before the pins' DC has
settled through the slow Rf, so it lies below the steady-state amplitude
(held drives gave about 25% more at ss and 12% more at ff, design runs).
The threshold ratio is taken against the same reading.

The clock bench's twelve cases run clean with the kit's model, with every
MOS sg13_lv (design notes, thin-oxide squarer and comparator). A sweep over
16 amplitudes at each corner (48 design runs) ran without a stop on the
former cells, whose squarer and comparator used thick-oxide devices on their
high-impedance gates; it has not been rerun on the thin-oxide cells. In the CI run of commit e3e448a two of the 20 mismatch
samples of the trip bench read a threshold ratio of 0: the squarer's input
bias clamped in1's peak after a large swing, so CLK stopped (design notes,
convergence of the clock path). With in1's bias bounded both ways, the
whole circuit also reaches READY at tt.

The CI run of commit 9aba790 (clean clone, empty HOME, run here) exited 0
in 101 minutes of wall time on 8 cores and 680 CPU minutes (user time),
within the two hours that CI allows and over the review's aim of 150 CPU
minutes. The whole circuit reached READY with 64 branches at tt, ss and ff,
and every figure in the table above comes from it. signoff/komlet.toml
ended in SIGNOFF OPEN with 39 of its 41 spec items passed (4874 s):
startup_ratio and dal_bottom_open miss and are listed in `signoff/pending`.
All three planted faults were caught (1137 s).
signoff/komlet_core.toml ended in SIGNOFF PASS. The tests gave 197 passed,
0 failed. Wall times from each run's first file to its last: the dal bench
18.6, 17.9 and 19.4 minutes at tt, ss and ff, the rn bench with its held
drive 22.9, 21.4 and 24.3, the model bench 13.4, 26.3 and 13.9, the
re-enable cases 31.6 and 33.5 (to READY) and 21 to 24 (half the current
left), the trip bench about 9 a run over its 23 runs, a rest case 3 to 7 and
a clock case about 3.5. ngspice runs on one thread, so these wall times bound
the CPU time of each run from above. The CI run of the submission at commit
291dac9, with the rn bench on SPARSE and the crystal benches at T/400, did
not finish within its two hours (design notes, CI over its two hours, a
second time). Against the CI run of commit 7b1eee8 (T/400, rn on SPARSE)
the figures agree within 1% except dal_trip_to_sample at tt, 17.09 us
against 24.41 us, where trip rose 7.5 us later in the cycle (0.738 against
0.731 ms).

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
| `xschem/` | leaf cells (schematics and symbols); the wired schematics were drawn from the placements in `xschem/draft/` by `scripts/draft_schematic.tcl`, which reads a cell's earlier label-joined schematic for its devices; the squarer and the comparator were drawn again that way for their new devices; the squarer's preset timer was added to its schematic directly, so its draft lacks those five devices, and the other cells are edited directly |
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
