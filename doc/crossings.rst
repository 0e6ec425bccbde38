Crossed corners
===============

This table is written by ``make crossings`` (scripts/crossings.tcl), which
runs ``signoff sim crossings/komlet_crossings.toml BENCH --corner C`` on the
schematic cells for the rn, bias, clock and trip benches. The corners cross
the supply and temperature ends, and put the MIM and resistors at the
opposite end from the MOS (bcs with ss, wcs with ff). Every failure is kept.

This run was made with the board model's pin-to-pin capacitance at 0.05 pF
(a VSS pin between the crystal pins), which was reverted to 0.2 pF after it;
the table has not been made again on the reverted board.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Row
     - State
     - Figure
   * - rn
     - ss_1v08_70c
     - rn_3p7
     - met on the schematic
     - 663.067 kohm (at least 300) at ss_1v08_70c
   * - rn
     - ss_1v08_70c
     - rn_1p5
     - met on the schematic
     - 1088.15 kohm (at least 600) at ss_1v08_70c
   * - rn
     - ss_1v08_70c
     - load_final
     - missed on the schematic
     - 3.23384 pF (at least 3.626, at most 3.774) at ss_1v08_70c
   * - rn
     - ff_1v08_70c
     - rn_3p7
     - met on the schematic
     - 341.228 kohm (at least 300) at ff_1v08_70c
   * - rn
     - ff_1v08_70c
     - rn_1p5
     - met on the schematic
     - 1193.26 kohm (at least 600) at ff_1v08_70c
   * - rn
     - ff_1v08_70c
     - load_final
     - missed on the schematic
     - 4.30643 pF (at least 3.626, at most 3.774) at ff_1v08_70c
   * - rn
     - ss_1v32_0c
     - rn_3p7
     - met on the schematic
     - 698.847 kohm (at least 300) at ss_1v32_0c
   * - rn
     - ss_1v32_0c
     - rn_1p5
     - met on the schematic
     - 1091.6 kohm (at least 600) at ss_1v32_0c
   * - rn
     - ss_1v32_0c
     - load_final
     - missed on the schematic
     - 3.23182 pF (at least 3.626, at most 3.774) at ss_1v32_0c
   * - rn
     - ff_1v32_0c
     - rn_3p7
     - not measured
     - 1 of 1 runs gave no value: at ff_1v32_0c, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successf ...
   * - rn
     - ff_1v32_0c
     - rn_1p5
     - not measured
     - 1 of 1 runs gave no value: at ff_1v32_0c, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successf ...
   * - rn
     - ff_1v32_0c
     - load_final
     - not measured
     - 1 of 1 runs gave no value: at ff_1v32_0c, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successf ...
   * - bias
     - ss_1v08_70c
     - bias_startup
     - met on the schematic
     - 129.812 us (at most 500) at ss_1v08_70c
   * - bias
     - ss_1v08_70c
     - bias_loop
     - met on the schematic
     - 0.515783 (at most 0.7) at ss_1v08_70c
   * - bias
     - ff_1v08_70c
     - bias_startup
     - met on the schematic
     - 92.5464 us (at most 500) at ff_1v08_70c
   * - bias
     - ff_1v08_70c
     - bias_loop
     - met on the schematic
     - 0.501196 (at most 0.7) at ff_1v08_70c
   * - bias
     - ss_1v32_0c
     - bias_startup
     - met on the schematic
     - 119.529 us (at most 500) at ss_1v32_0c
   * - bias
     - ss_1v32_0c
     - bias_loop
     - met on the schematic
     - 0.503091 (at most 0.7) at ss_1v32_0c
   * - bias
     - ff_1v32_0c
     - bias_startup
     - met on the schematic
     - 107.082 us (at most 500) at ff_1v32_0c
   * - bias
     - ff_1v32_0c
     - bias_loop
     - met on the schematic
     - 0.479912 (at most 0.7) at ff_1v32_0c
   * - clock
     - ss_1v08_70c
     - clock_edges
     - not measured
     - 4 of 4 runs gave no value: at ss_1v08_70c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.000193862, timestep = 2.5e-19: trouble with diod ...
   * - clock
     - ss_1v08_70c
     - clock_high
     - not measured
     - 4 of 4 runs gave no value: at ss_1v08_70c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.000193862, timestep = 2.5e-19: trouble with diod ...
   * - clock
     - ss_1v08_70c
     - clock_low
     - not measured
     - 4 of 4 runs gave no value: at ss_1v08_70c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.000193862, timestep = 2.5e-19: trouble with diod ...
   * - clock
     - ff_1v08_70c
     - clock_edges
     - not measured
     - 4 of 4 runs gave no value: at ff_1v08_70c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.000410872, timestep = 2.5e-19: trouble with diod ...
   * - clock
     - ff_1v08_70c
     - clock_high
     - not measured
     - 4 of 4 runs gave no value: at ff_1v08_70c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.000410872, timestep = 2.5e-19: trouble with diod ...
   * - clock
     - ff_1v08_70c
     - clock_low
     - not measured
     - 4 of 4 runs gave no value: at ff_1v08_70c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.000410872, timestep = 2.5e-19: trouble with diod ...
   * - clock
     - ss_1v32_0c
     - clock_edges
     - not measured
     - 4 of 4 runs gave no value: at ss_1v32_0c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00021586, timestep = 2.5e-19: trouble with diodev ...
   * - clock
     - ss_1v32_0c
     - clock_high
     - not measured
     - 4 of 4 runs gave no value: at ss_1v32_0c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00021586, timestep = 2.5e-19: trouble with diodev ...
   * - clock
     - ss_1v32_0c
     - clock_low
     - not measured
     - 4 of 4 runs gave no value: at ss_1v32_0c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00021586, timestep = 2.5e-19: trouble with diodev ...
   * - clock
     - ff_1v32_0c
     - clock_edges
     - not measured
     - 4 of 4 runs gave no value: at ff_1v32_0c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00021814, timestep = 2.5e-19: trouble with diodev ...
   * - clock
     - ff_1v32_0c
     - clock_high
     - not measured
     - 4 of 4 runs gave no value: at ff_1v32_0c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00021814, timestep = 2.5e-19: trouble with diodev ...
   * - clock
     - ff_1v32_0c
     - clock_low
     - not measured
     - 4 of 4 runs gave no value: at ff_1v32_0c amp=0.045, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00021814, timestep = 2.5e-19: trouble with diodev ...
   * - trip
     - ss_1v08_70c
     - threshold
     - met on the schematic
     - 0.4254 (at most 0.8) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - threshold_floor
     - met on the schematic
     - 0.4254 (at least 0.3) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - threshold_ceiling
     - met on the schematic
     - 263.29 mV (at most 300) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - settled_minimum
     - met on the schematic
     - 618.91 mV (at least 375) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - zero_margin
     - met on the schematic
     - 186.88 mV (at least 0) at ss_1v08_70c
   * - trip
     - ff_1v08_70c
     - threshold
     - met on the schematic
     - 0.5678 (at most 0.8) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - threshold_floor
     - met on the schematic
     - 0.5678 (at least 0.3) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - threshold_ceiling
     - missed on the schematic
     - 314.71 mV (at most 300) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - settled_minimum
     - met on the schematic
     - 554.25 mV (at least 375) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - zero_margin
     - met on the schematic
     - 187.42 mV (at least 0) at ff_1v08_70c
   * - trip
     - ss_1v32_0c
     - threshold
     - met on the schematic
     - 0 (at most 0.8) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - threshold_floor
     - missed on the schematic
     - 0 (at least 0.3) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - threshold_ceiling
     - not measured
     - 1 of 1 runs gave no value: at ss_1v32_0c, no line 'threshold_mv = number' was printed (only: settled_mv, settled_ua, zero_margin_mv, threshold_ratio); see bu ...
   * - trip
     - ss_1v32_0c
     - settled_minimum
     - met on the schematic
     - 632.91 mV (at least 375) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - zero_margin
     - met on the schematic
     - 159.41 mV (at least 0) at ss_1v32_0c
   * - trip
     - ff_1v32_0c
     - threshold
     - met on the schematic
     - 0.3406 (at most 0.8) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - threshold_floor
     - met on the schematic
     - 0.3406 (at least 0.3) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - threshold_ceiling
     - met on the schematic
     - 192.74 mV (at most 300) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - settled_minimum
     - met on the schematic
     - 565.92 mV (at least 375) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - zero_margin
     - met on the schematic
     - 137.15 mV (at least 0) at ff_1v32_0c
