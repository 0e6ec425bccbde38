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

The figures come from the schematic netlists (xschem, with estimated wire
loads) unless a row says extracted or model. Each names its run: "CI" is
`.ci/run` in a clean clone, and "sim" is `signoff sim signoff/komlet.toml
BENCH --corner C` on the committed cells. Rows that are not met are listed in
`signoff/pending` with their reasons.

| Row | Figure | tt | ss | ff | Limit | Run, state |
|---|---|---|---|---|---|---|
| rn_3p7 | rn.rn_3p7_kohm | 498.9 | 424.6 | 557.5 | at least 300 kohm | CI, met |
| rn_1p5 | rn.rn_1p5_kohm | 963.8 | 983.3 | 1129.8 | at least 600 kohm | CI, met |
| load_final | rn.cl_final_pf | 3.720 | | | 3.626 to 3.774 pF at tt | CI, met |
| rn_3p7_core | rn_core.rn_3p7_kohm, extracted | 570.1 | 470.6 | 668.9 | at least 300 kohm | CI (`signoff/komlet_core.toml`), met, SIGNOFF PASS |
| bias_startup | bias.start_us | 118.4 | 150.9 | 75.6 | at most 500 us | CI, met |
| bias_loop | bias.loop_gain | 0.494 to 0.509 over the corners | | | at most 0.7 | CI, met |
| threshold, threshold_floor | trip.threshold_ratio | 0.4075 | 0.3701 | 0.5130 | 0.3 to 0.8 | CI, met |
| threshold_ceiling, settled_minimum | trip.threshold_mv, trip.settled_mv | 230.2, 564.9 | 207.0, 559.3 | 275.1, 536.2 | at most 300, at least 375 mV | CI, met |
| zero_margin | trip.zero_margin_mv | 164.9 | 8.26 | 191.4 | at least 0 mV | CI, met (thin at ss) |
| threshold_mismatch, zero_margin_sigma | 20 samples at tt | ratio 0.369 to 0.412, sigma/mean 0.026 | | | at most 0.8; at most 0.2 | CI, met |
| startup_ratio | model.startup_ratio | 0.7006 | 0.6466 | 0.9206 | at most 0.7 | model, CI; not met at tt and ff |
| growth_agreement | model.growth_error_pct | -2.53 | -2.65 | +4.13 | within 15% | model against transistors, CI; met |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0, 0 | | | 0, 0 | CI, met |
| flow rows | route violations, setup and hold slack | 0, 12207.27 ns, 0.12 ns | | | 0, at least 0, at least 0 | CI, met |
| clock rows | clock bench at 45 mV, 70 mV, 0.7 V and 1 V | stops | stops | stops | 32 or 33 edges, 90% and 10% of VDD | CI, not met: "timestep too small" within about 1 ms |
| main_function_typ, dal rows | dal bench | stops before READY | stops | stops | trip and 64 branches | CI, not met |
| rest rows | rest bench, three cases | no trip, no branch, 26 warm edges | ramp case trips once, warm case stops at 1.81 ms | warm case stops at 0.74 ms | no trip, no branch, 20 edges | sim, not met at ss and ff |

The layout-rule script (`make rules`) reads no LU.b and no wide-spacing
violation on the three drawn cells. On a copy of the kit's models with the
PSP gate current off (`make diagnostics`, a diagnostic and never a sign-off
figure), the clock bench gives 33 CLK edges at full swing in all 12 cases;
the design notes give the rest.

A board variant with a VSS pin between the crystal pins (0.05 pF between
them) was run through CI: it brought startup_ratio to 0.6644 at tt and
0.8591 at ff, but left trip set at the start of the trip bench's ramp at ss,
so it was reverted. The crossed-corner table (`make crossings`,
doc/crossings.rst) was made on that variant.

The CI run of commit df3b5d0 (`.ci/run` in a clean clone with an empty
HOME) ended with `SIGNOFF OPEN` for signoff/komlet.toml (every failing row
is listed in `signoff/pending`, and all three of its planted faults were
caught) and `SIGNOFF PASS` for signoff/komlet_core.toml. It took 38 minutes
on 8 cores and 207 CPU minutes, above the aim of 150. The model bench takes
9.1, 16.8 and 8.7 CPU minutes at tt, ss and ff, and the dal bench stops early
at every corner. The later commits change only how the trip bench computes
its zero-signal margin (164.93 mV at tt before and after, `signoff sim`) and
this text.

## Getting started

From the repository root:

```
make sim BENCH=dal CORNER=tt   # the whole circuit from enable at the typical corner
make test                      # the project's own tests
make model CORNER=ss           # the real-number model and its tables at one corner
make logic                     # the controller's bench and reset test
make layout rules              # the drawn core and our own LU.b and spacing check
make diagnostics               # clock and dal benches on a SWIGATE-free model copy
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
| `xschem/` | leaf cells (schematics and symbols); the wired schematics were drawn from the placements in `xschem/draft/` by `scripts/draft_schematic.tcl`, which reads a cell's earlier label-joined schematic for its devices, and are edited directly since |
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
