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

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), 0 to 70 C |
| EN | input | enable, active high; low powers every block down, resets the controller and holds both pins at VSS |
| XIN, XOUT | analog | crystal pins (core gate and drain) |
| CLK | output | 32.768 kHz rail-to-rail clock |
| READY | output | high once all 64 branches are closed |

## Results

Every figure below is from the schematic netlists (xschem, with estimated wire
loads), run by `signoff sim signoff/komlet.toml BENCH --corner C` on the
commit that carries this table, except where a row says otherwise. Nothing is
extracted yet. The model rows are model figures, from describing-function
tables of the schematic cells. Rows that are not
met are listed in `signoff/pending` with their reasons. Both configurations
end with `SIGNOFF OPEN`: signoff/komlet.toml because every failing row is
listed, and signoff/komlet_core.toml because its cells are not drawn yet.

| Row | Figure | tt | ss | ff | Limit | State |
|---|---|---|---|---|---|---|
| rn_3p7 | rn.rn_3p7_kohm | 498.9 | 424.6 | 557.5 | at least 300 kohm | met on the schematic |
| rn_1p5 | rn.rn_1p5_kohm | 963.8 | 983.3 | 1129.8 | at least 600 kohm | met on the schematic |
| load_final | rn.cl_final_pf | 3.720 | | | 3.626 to 3.774 pF at tt | met on the schematic |
| bias_startup | bias.start_us | 118.4 | 150.9 | 75.6 | at most 500 us | met |
| bias_loop | bias.loop_gain | 0.497 | 0.494 | 0.509 | at most 0.7 | met |
| threshold | trip.threshold_ratio | 0.407 | 0.370 | 0.513 | at most 0.8 | met on the schematic |
| threshold_floor (project) | trip.threshold_ratio | 0.407 | 0.370 | 0.513 | at least 0.3 | met on the schematic |
| threshold_ceiling, settled_minimum (project) | trip.threshold_mv, trip.settled_mv | 230.2, 565.0 | 207.0, 559.3 | 275.0, 536.1 | at most 300, at least 375 mV | met on the schematic |
| threshold_mismatch | trip.threshold_ratio, 20 samples at tt | 0.369 to 0.412 | | | at most 0.8 | met on the schematic |
| clock_edges, clock_high, clock_low (project) | clock bench, 45 mV, 70 mV, 0.7 V, 1 V | stops at 0.31, 0.47, 0.06, 0.04 ms | stops at 0.39, 0.30, 0.01, 0.04 ms | stops at 0.35, 0.26, 0.05, 0.61 ms | 32 or 33 edges, 90% and 10% of VDD | not met: the first-cut squarer stops with "timestep too small" |
| main_function_typ, dal_* | dal bench | trips at 0.15 ms, stops at 1.40 ms | trips at 0.15 ms, ramp from 1.69 ms, 26 branches closed, stops at 4.89 ms | stops at 0.38 ms | trip and 64 branches | not met: the transient stops with "timestep too small" |
| idd_settled | dal.idd_settled_ua | not read | | | at most 1.5 uA at tt | not met (0.35 uA at ss over the last 0.24 ms before the stop, mid-ramp) |
| rest rows (project) | rest bench, cold, ramp and warm cases | trips 1, 0, 1; no branch | trips 1, 1, 1 (warm stops at 1.78 ms); no branch | trips 0, 0, 0 (warm stops at 0.54 ms); no branch | no trip, no branch | not met: the comparator's master latch is not cleared while disabled |
| startup_ratio, growth_agreement | model bench | | | | | not built |
| logic rows | logic bench | | | | | not built |
| flow_route, flow_setup, flow_hold | flow bench, slow and fast Liberty | 0, 12207.27 ns, 0.12 ns | | | 0 violations, slack at least 0 | met |

| startup_ratio | model.startup_ratio | 0.7006 | 0.6466 | 0.9206 | at most 0.7 | not met at tt and ff (model) |
| startup_ratio_stretch | model.startup_ratio | 0.7006 | | | at most 0.55 at tt, stretch | not met (model) |
| growth_agreement | model.growth_error_pct | -2.53 | -2.65 | +4.13 | within 15% | met (model against schematic transistors) |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0, 0 | | | 0, 0, no corners | met |
| flow rows | flow bench | | | | | not built |

In design runs of the blocks alone (own decks, schematic), the core settled
at 779, 738 and 651 mV at tt, ss and ff against the crystal's ESR, and the
detector tripped at 234, 222 and 259 mV of XIN amplitude with a zero-signal
margin of 149.7 mV (sigma 2.55 mV over 20 samples at tt).

The small-signal load figure depends on the core's gm, because |R_N| is close
to the pins' reactance. See the design notes.

CPU time: the whole CI run (`.ci/run` in a clean clone) took 26 minutes on 8
cores (153 CPU minutes), with the whole-circuit runs stopping early. The
longest bench was `dal` at ss, which ran 4.9 ms of circuit time in about
25 minutes.

## Controller in the stock flow

`make flow` (or `tclsh flow/run.tcl`) takes rtl/dal_ctrl.sv through the kit's
stock OpenROAD flow in build/flow, with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) standard-cell Liberty and a 5% early and late derate on cells
and nets. The SDC has the 32.768 kHz clock on `clk` and the divided clock
`clk_half` generated on the buffer that the flow places after the divider's
register. The figures below come from the flow bench, run by
`signoff sim signoff/komlet.toml flow --corner tt --samples 0` on the commit
that carries this section. The slacks are the worst over both corners, read
from the extracted timing of the routed block.

| Figure | Value | Limit |
|---|---|---|
| flow.route_violations | 0 | 0 |
| flow.setup_slack_ns | 12207.27 | at least 0 |
| flow.hold_slack_ns | 0.12 | at least 0 |

The run took 1.9 minutes of wall time on two threads (2.0 CPU minutes of user
time).

### Model and controller

The real-number model (`model/komlet_model.sv`) grows the crystal's
motional-current envelope from |R_N| tables that the `model` bench measures
at its own corner on the schematic cells, with the real controller
(`rtl/dal_ctrl.sv`) stepping the load. The design notes describe how the
tables are made. These are model figures from `signoff sim
signoff/komlet.toml model --corner C` on this commit:

| Corner | 98% with dynamic load | 98% with 3.7 pF static load | startup_ratio | Growth over 100 cycles at 1.5 pF, model / transistors | CPU time |
|---|---|---|---|---|---|
| tt | 659.2 ms | 941.0 ms | 0.7006 | 46.30 / 47.50 per s | 9.1 min |
| ss | 836.5 ms | 1293.8 ms | 0.6466 | 47.79 / 49.09 per s | 16.8 min |
| ff | 603.2 ms | 655.3 ms | 0.9206 | 39.93 / 38.35 per s | 8.7 min |

The start-up ratio misses 0.7 at tt by 0.0006 and at ff by 0.22, because the
core's amplitude limit is soft and, at ff, the light load gives less |R_N|
than a slightly heavier one. The bench exceeds its budget of 5 CPU minutes a
corner. Both are listed in `signoff/pending`.

The `logic` bench (`signoff sim signoff/komlet.toml logic`, no corners) runs
the controller's self-checking testbench around the model and the reset test
in Icarus. It printed `failures = 0` and `unknown_outputs = 0`. Its planted
fault (an off-by-one thermometer decode) gave 12 failures in a patched copy,
and the bank's planted fault (a fixed MIM of 38 um in place of 35 um) moved
rn.cl_final_pf to 3.895 pF at tt in a patched copy. The `faults` check of
`signoff run` itself was not run, because it reruns the whole clean
specification first.

## Getting started

From the repository root:

```
make sim BENCH=dal CORNER=tt   # the whole circuit from enable at the typical corner
make test                      # the project's own tests
make model CORNER=ss           # the real-number model and its tables at one corner
make logic                     # the controller's bench and reset test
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
| `xschem/` | leaf cells (schematics and symbols) |
| `spice/` | the bank (typed out by `spice/gen_bank.tcl`), the controller's mixed-signal wrapper (typed out by `spice/gen_dal_ctrl.tcl`) and the top level `komlet` |
| `rtl/` | the controller `dal_ctrl` in SystemVerilog |
| `model/` | the real-number model of the oscillator's envelope |
| `benches/` | ngspice testbenches and the crystal's bench model |
| `scripts/` | netlisting and our own measurement scripts |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | the project's tests, their inputs and planted faults |
| `doc/` | design review, design notes |
