Crossed corners
===============

This table is written by ``make crossings`` (scripts/crossings.tcl), which
runs ``signoff sim crossings/komlet_crossings.toml BENCH --corner C`` on the
schematic cells for the rn, bias, clock and trip benches. The corners cross
the supply and temperature ends, and put the MIM and resistors at the
opposite end from the MOS (bcs with ss, wcs with ff). Every failure is kept.
Where the rn bench gives no value, its message describes the AC reading at
the bench's own operating point, which need not be the state of the enabled
circuit; the design notes say what is known of each such case.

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
     - 605.599 kohm (at least 300) at ss_1v08_70c
   * - rn
     - ss_1v08_70c
     - rn_1p5
     - met on the schematic
     - 898.85 kohm (at least 600) at ss_1v08_70c
   * - rn
     - ss_1v08_70c
     - load_final
     - missed on the schematic
     - 3.32466 pF (at least 3.626, at most 3.774) at ss_1v08_70c
   * - rn
     - ff_1v08_70c
     - rn_3p7
     - not measured
     - 1 of 1 runs gave no value: at ff_1v08_70c, ngspice: error: R_N with all branches open is -407422 ohm, not negative, error: R_N with all branches closed is -4 ...
   * - rn
     - ff_1v08_70c
     - rn_1p5
     - not measured
     - 1 of 1 runs gave no value: at ff_1v08_70c, ngspice: error: R_N with all branches open is -407422 ohm, not negative, error: R_N with all branches closed is -4 ...
   * - rn
     - ff_1v08_70c
     - load_final
     - not measured
     - 1 of 1 runs gave no value: at ff_1v08_70c, ngspice: error: R_N with all branches open is -407422 ohm, not negative, error: R_N with all branches closed is -4 ...
   * - rn
     - ss_1v32_0c
     - rn_3p7
     - met on the schematic
     - 637.794 kohm (at least 300) at ss_1v32_0c
   * - rn
     - ss_1v32_0c
     - rn_1p5
     - met on the schematic
     - 895.564 kohm (at least 600) at ss_1v32_0c
   * - rn
     - ss_1v32_0c
     - load_final
     - missed on the schematic
     - 3.30799 pF (at least 3.626, at most 3.774) at ss_1v32_0c
   * - rn
     - ff_1v32_0c
     - rn_3p7
     - met on the schematic
     - 434.701 kohm (at least 300) at ff_1v32_0c
   * - rn
     - ff_1v32_0c
     - rn_1p5
     - met on the schematic
     - 984.449 kohm (at least 600) at ff_1v32_0c
   * - rn
     - ff_1v32_0c
     - load_final
     - missed on the schematic
     - 4.0709 pF (at least 3.626, at most 3.774) at ff_1v32_0c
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
     - met on the schematic
     - 33 (at least 32, at most 33) at ss_1v08_70c amp=0.045; 4 values from 33 to 33
   * - clock
     - ss_1v08_70c
     - clock_high
     - met on the schematic
     - 100.154 % of VDD (at least 90) at ss_1v08_70c amp=0.07; 4 values from 100.15 to 100.52
   * - clock
     - ss_1v08_70c
     - clock_low
     - met on the schematic
     - 0 % of VDD (at most 10) at ss_1v08_70c amp=0.045; 4 values from 0 to 0
   * - clock
     - ff_1v08_70c
     - clock_edges
     - met on the schematic
     - 33 (at least 32, at most 33) at ff_1v08_70c amp=0.045; 4 values from 33 to 33
   * - clock
     - ff_1v08_70c
     - clock_high
     - met on the schematic
     - 100.094 % of VDD (at least 90) at ff_1v08_70c amp=0.045; 4 values from 100.09 to 100.19
   * - clock
     - ff_1v08_70c
     - clock_low
     - met on the schematic
     - 0 % of VDD (at most 10) at ff_1v08_70c amp=0.045; 4 values from 0 to 0
   * - clock
     - ss_1v32_0c
     - clock_edges
     - not measured
     - 1 of 4 runs gave no value: at ss_1v32_0c amp=0.7, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00102791, timestep = 2.5e-19: trouble with diodevdd ...
   * - clock
     - ss_1v32_0c
     - clock_high
     - not measured
     - 1 of 4 runs gave no value: at ss_1v32_0c amp=0.7, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00102791, timestep = 2.5e-19: trouble with diodevdd ...
   * - clock
     - ss_1v32_0c
     - clock_low
     - not measured
     - 1 of 4 runs gave no value: at ss_1v32_0c amp=0.7, ngspice: doAnalyses: TRAN: Timestep too small; time = 0.00102791, timestep = 2.5e-19: trouble with diodevdd ...
   * - clock
     - ff_1v32_0c
     - clock_edges
     - met on the schematic
     - 33 (at least 32, at most 33) at ff_1v32_0c amp=0.045; 4 values from 33 to 33
   * - clock
     - ff_1v32_0c
     - clock_high
     - met on the schematic
     - 100.099 % of VDD (at least 90) at ff_1v32_0c amp=0.07; 4 values from 100.1 to 100.19
   * - clock
     - ff_1v32_0c
     - clock_low
     - met on the schematic
     - 0 % of VDD (at most 10) at ff_1v32_0c amp=0.045; 4 values from 0 to 0
   * - trip
     - ss_1v08_70c
     - threshold
     - met on the schematic
     - 0.5195 (at most 0.8) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - trip_ramp_edges
     - met on the schematic
     - 1 (at least 1, at most 1) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - trip_ramp_to_sample
     - met on the schematic
     - 15.55 us (at least 5) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - threshold_floor
     - met on the schematic
     - 0.5195 (at least 0.3) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - threshold_ceiling
     - met on the schematic
     - 291.66 mV (at most 300) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - settled_minimum
     - met on the schematic
     - 561.39 mV (at least 375) at ss_1v08_70c
   * - trip
     - ss_1v08_70c
     - zero_margin
     - met on the schematic
     - 186.88 mV (at least 0) at ss_1v08_70c
   * - trip
     - ff_1v08_70c
     - threshold
     - met on the schematic
     - 0.6167 (at most 0.8) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - trip_ramp_edges
     - met on the schematic
     - 1 (at least 1, at most 1) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - trip_ramp_to_sample
     - met on the schematic
     - 8.87 us (at least 5) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - threshold_floor
     - met on the schematic
     - 0.6167 (at least 0.3) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - threshold_ceiling
     - missed on the schematic
     - 315.22 mV (at most 300) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - settled_minimum
     - met on the schematic
     - 511.13 mV (at least 375) at ff_1v08_70c
   * - trip
     - ff_1v08_70c
     - zero_margin
     - met on the schematic
     - 187.2 mV (at least 0) at ff_1v08_70c
   * - trip
     - ss_1v32_0c
     - threshold
     - met on the schematic
     - 0.3437 (at most 0.8) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - trip_ramp_edges
     - met on the schematic
     - 1 (at least 1, at most 1) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - trip_ramp_to_sample
     - met on the schematic
     - 17.77 us (at least 5) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - threshold_floor
     - met on the schematic
     - 0.3437 (at least 0.3) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - threshold_ceiling
     - met on the schematic
     - 205.34 mV (at most 300) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - settled_minimum
     - met on the schematic
     - 597.51 mV (at least 375) at ss_1v32_0c
   * - trip
     - ss_1v32_0c
     - zero_margin
     - met on the schematic
     - 159.38 mV (at least 0) at ss_1v32_0c
   * - trip
     - ff_1v32_0c
     - threshold
     - met on the schematic
     - 0.3827 (at most 0.8) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - trip_ramp_edges
     - met on the schematic
     - 1 (at least 1, at most 1) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - trip_ramp_to_sample
     - met on the schematic
     - 15.33 us (at least 5) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - threshold_floor
     - met on the schematic
     - 0.3827 (at least 0.3) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - threshold_ceiling
     - met on the schematic
     - 202.75 mV (at most 300) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - settled_minimum
     - met on the schematic
     - 529.74 mV (at least 375) at ff_1v32_0c
   * - trip
     - ff_1v32_0c
     - zero_margin
     - met on the schematic
     - 137.15 mV (at least 0) at ff_1v32_0c
