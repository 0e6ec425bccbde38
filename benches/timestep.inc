* Integration settings for every bench with the crystal
* Gear damps the crystal by about 2.4e11/N^3 ohm at N steps a cycle: the
* crystal alone, rung down under these lines with no allowance, decays with
* 209.5 ms at N = 200, a loss of 90.1 kohm, which is 30.1 kohm above the
* ESR. The benches pass gear_loss to the crystal, whose series resistor then
* carries only the rest of the ESR, so the arm's whole loss is 60 kohm again.
* The whole circuit steps at this limit over nearly all of its time points,
* so the allowance holds there as well. At 200 steps a cycle the dal deck
* at tt runs in about four fifths of its time at 400, with READY within
* 1.2 us of it.
* Trapezoidal integration would have no such loss, but it rings on the 10 ps
* internal node of the ESD diodes' series resistance: the whole circuit
* stopped with "timestep too small", and in a 1.5 ms window of the dal deck
* that ran, the average supply current read 26, 22 and -107 uA at tt, ss and
* ff, against 0.59 uA with Gear. At reltol 1e-4 the whole circuit stopped the
* same way at the controller's first output event, and at 1e-3 it runs on.
* The ring-down test in tests/ proves these lines.
.option method=gear reltol=1e-3
.param tmax={1/(32768*200)}
.param gear_loss=30.1k
