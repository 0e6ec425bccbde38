* Integration settings for every bench with the crystal
* Gear damps the crystal by about 2.4e11/N^3 ohm at N steps a cycle, so it runs
* at 800 steps a cycle (0.5 kohm against the 60 kohm ESR). Trapezoidal
* integration would need only 400, but it rings on the 10 ps internal node of
* the ESD diodes' series resistance and stops with "timestep too small". At
* reltol 1e-4 the whole circuit stopped the same way at the controller's first
* output event, and at 1e-3 it runs on. The ring-down test in tests/ proves
* these two lines.
.option method=gear reltol=1e-3
.param tmax={1/(32768*800)}
