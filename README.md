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

RESULTS_TABLE

## Getting started

Two commands, from the repository root:

```
make sim BENCH=dal CORNER=tt   # the whole circuit from enable at the typical corner
make test                      # the project's own tests
```

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs.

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
| `benches/` | ngspice testbenches and the crystal's bench model |
| `scripts/` | netlisting and our own measurement scripts |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | the project's tests, their inputs and planted faults |
| `doc/` | design review, design notes |
