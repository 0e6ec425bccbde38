Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. They worked concrete cases through it by hand, and no simulation was run
for the review itself. A second reading of the plan added findings 12 to 16.
The table keeps each failing case, its severity, the fix and the test or run
that covers it. A run named as "to come" is not built yet and is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With an rhigh bias resistor, gm reaches 3.7 uS at ff 70 C, above the
       optimum for the 1.5 pF load, while |R_N| at 3.7 pF keeps rising. The
       start-up ratio then lands between 0.83 and 0.91.
     - serious
     - The bias resistor is rppd, and the core device is a scaled copy of the
       reference device at the same current density, so gm follows 1/R alone
       and stays within about 2.0 to 2.45 uS.
     - ``rn`` at ss and ff; ``model.startup_ratio`` (to come); the crossing
       runs (to come)
   * - 2
     - An open bank unit is a 68.75 fF capacitor in series with an off switch.
       Near 70 Mohm of off resistance at ff 70 C it is at its worst loss, and 64
       of them cost up to 0.9 Mohm of |R_N| at 1.5 pF.
     - serious
     - The switch is sized so that its off resistance stays far above 70 Mohm
       at ff 70 C; the open bank may cost at most 20 kohm a pin.
     - ``rn.rn_1p5_kohm`` at ff; ``rn`` at the ff 1.08 V 70 C crossing (to
       come)
   * - 3
     - A core in weak inversion compresses from about 70 mV, so |R_N| falls as
       1/A over the last part of growth and the final approach tends to
       2 Lm / ESR = 315 ms.
     - serious
     - The core runs in moderate inversion at 220 nA, so that 2 I / gm reaches
       the drain's clip swing and the amplitude limit is sharp.
     - describing-function tables of the model bench and
       ``model.startup_ratio`` (both to come)
   * - 4
     - After a long power-down the detector's hold node and the threshold come
       back at unrelated speeds, and the squarer turns noise into clock edges.
       A trip at microvolt amplitude would close all 64 branches.
     - serious
     - The detector's hold node is preset to its no-signal level while
       disabled, and the controller ignores trip for 16 divided cycles after
       reset.
     - ``rest``, cold case: no trip and no closed branch in 2 ms
   * - 5
     - With EN tied high during a supply ramp, the controller's flops can wake
       up set: READY high before the crystal starts, or a ramp without a trip.
     - serious
     - xo_bias gives bias_ok, and the controller's reset is EN and bias_ok,
       asserted at once and released through two flops.
     - ``rest``, ramp case; a reset case of the logic bench (to come)
   * - 6
     - Gear integration damps the crystal by about 2.4e11/N^3 ohm at N steps a
       cycle, 239 kohm at N = 100. A pre-charged crystal can decay below the
       trip, and the growth rate reads 17% low.
     - serious
     - Every bench with the crystal includes one set of integration settings,
       Gear at 200 steps a cycle with Gear's own loss taken out of the
       crystal's series resistor, which the ring-down test proves.
     - ``tests/test_ringdown.tcl``: the crystal alone decays with 315 ms
       within 2%, a Gear step with no allowance is seen to fail, and the
       allowance is Gear's own loss at T/200 within 3%
   * - 7
     - The whole-circuit run was budgeted at 180 cycles, but bias start-up,
       detector settling, blanking, synchroniser and the 128 ramp cycles need
       about 250.
     - serious
     - The ``dal`` bench stops at READY plus ten cycles, whatever that takes.
     - ``dal`` bench; its CPU time is in the README
   * - 8
     - A threshold taken from the bias alone is PTAT while the settled
       amplitude follows the supply. At 1.08 V 70 C and 1.32 V 0 C their ratio
       moves by 1.29x and 0.82x, which the CI corners do not reach.
     - moderate
     - See finding 16: the threshold is a fixed amplitude set from the bias,
       and the check spans all corners.
     - ``trip`` at 1.08 V 70 C and 1.32 V 0 C (to come)
   * - 9
     - When EN falls after READY, the units open while the crystal still holds
       its energy, and the pins try to swing 1.36 V peak on 3 pF, past the
       rails.
     - moderate
     - While EN is low, xo_pierce holds XIN and XOUT at VSS.
     - restart case of the ``dal`` bench (to come); the ``rest`` warm case
       starts from held pins
   * - 10
     - The budgets left out Rf, the pins' mutual capacitance and the output
       conductance, so the ss margin at 3.7 pF could fall below 1.3x.
     - moderate
     - The ``rn`` bench measures the whole circuit with all of them.
     - ``rn`` at every corner
   * - 11
     - A reviewer expected the mismatch row to be judged at ss and ff.
     - none
     - Not a fault: signoff draws the samples of a row at tt only.
     - none needed
   * - 12
     - The 0.2 pF between the pins was counted as crystal C0, so a bench built
       from the budget reads 3.70 pF while the crystal sees 3.90 pF, 5.4% high
       and about -11 ppm.
     - serious
     - All pin-to-pin capacitance outside the crystal counts in the load. The
       ``rn`` bench takes only the crystal's own 1.0 pF out of the admittance
       that the motional arm sees, and the bank is fitted to that figure.
     - ``rn.cl_final_pf`` at tt
   * - 13
     - From rest, XIN stays near 0.1% of the trip amplitude for the 2 ms run,
       so CLK never runs and the rest bench cannot show a false trip. A warm
       restart, with the crystal still ringing at about 10% of the settled
       swing and XIN starting from VSS, is never tested.
     - serious
     - The ``rest`` bench adds a warm case with the crystal pre-charged to 10%
       of its settled motional current, which clocks the controller.
     - ``rest`` case 3: no trip, no closed branch and at least 20 CLK edges
       past the blanking, at every corner
   * - 14
     - The threshold rows only bound the trip from above, so a trip at almost
       no amplitude, or the planted fault with swapped comparator inputs,
       passes.
     - serious
     - A project row bounds threshold_ratio from below, and the ``trip`` bench
       prints 0 for a trip at the start of its amplitude ramp.
     - ``trip.threshold_ratio`` against the project minimum, at every corner
       and in the mismatch samples
   * - 15
     - The ``dal`` bench pre-charges the crystal to the full 1.5 pF amplitude,
       while a real ramp starts at the threshold, so the swing during the ramp
       falls lower than the bench ever shows.
     - moderate
     - The ``dal`` bench pre-charges the crystal to about 0.75 of the settled
       amplitude at tt. A start below the trip at each corner, with the trip
       on a growing envelope, is still open.
     - ``dal`` clock rows; the start below the trip is listed as open
   * - 16
     - The specification asks for one fixed threshold amplitude below 80% of
       the smallest settled amplitude over all corners, while the plan made
       the threshold track the settled amplitude corner by corner.
     - moderate
     - The detector's threshold is a fixed amplitude set by the bias. Two
       project rows bound the threshold from above and the settled amplitude
       from below at every corner, with limits in the ratio 0.8, which is the
       check across all corners.
     - ``trip.threshold_mv`` and ``trip.settled_mv`` at every corner

Review of the first cut
-----------------------

The first cut of the whole circuit was read as at a design review, and its
failures were traced in runs of the project's benches and block decks. This
table has its own numbering, which follows that review. "Open" marks a run
that is not built or not met yet and is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 27 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The whole-circuit run stops with "timestep too small" in the squarer's
       second stage as it snaps against its starved keeper.
     - serious
     - The keeper is gone. The two starved stages have 20 fF on each
       output, and stage 1 is biased from a replica through a pair that
       bounds the current both ways.
     - ``clock`` bench at every corner and amplitude (met); ``dal`` to READY
       (met at every corner, CI of commit 44affce)
   * - 13
     - Closing a branch dumps C_u times the open bottom plate's level into
       the pin.
     - serious
     - Open: an open plate rectifies its own swing through the off switch,
       so no hold path within the loss budget keeps it near VSS. Rf lowered
       from the trip until READY is the remaining fix.
     - ``dal.bottom_open_mv`` (row added, open) and XIN's shift
   * - 14
     - The diode-pair Rf sets the settled amplitude (92, 143 and 47 mV) and no
       fixed threshold fits.
     - serious
     - Rf's current is bounded both ways by a tail-limited pair, and the
       core's drain swing sets the amplitude (565, 559 and 537 mV at tt, ss
       and ff in the ``trip`` bench).
     - ``trip`` at every corner; ``threshold_ceiling`` and
       ``settled_minimum`` replace the first cut's pair
   * - 15
     - The detector's zero-signal margin is 12.3 mV against about 7 mV of
       mismatch sigma.
     - serious
     - A current-density ratio between the two followers sets the threshold
       near 0.23 V, with about 150 mV of zero-signal margin.
     - ``threshold_mismatch``; ``zero_margin`` at every corner and
       ``zero_margin_sigma`` (margin over its sigma in 20 samples) from the
       ``trip`` bench
   * - 16
     - CLK edges kick the bias lines by 18 to 25 mV.
     - serious
     - 1.35 pF of kit MIM on each of vbp and vbn inside xo_bias, and 3 pF
       more on each at the top level.
     - ``dal.bias_ripple_mv`` on the dal run (met at every corner, CI of
       commit 44affce, 1.674 mV at ss)
   * - 17
     - trip pulses at CLK's rising edges, the controller's sampling edge.
     - serious
     - trip comes from a static flip-flop clocked on CLK's falling edge.
     - ``dal.trip_edges`` and ``dal.trip_to_sample_us`` (met at every
       corner, CI of commit 44affce); on the ``trip`` bench's slow ramp
       ``trip_ramp_edges`` and ``trip_ramp_to_sample`` (met at every
       corner, CI of commit 44affce); the clock bench prints trip's edges
   * - 18
     - The rest bench's cold and ramp cases cannot fail, because no clock
       runs there.
     - moderate
     - They are kept as reset checks, and the warm case carries the false-trip
       rows. The comparator's flip-flop is cleared through the squarer's
       start window, which ends after the detector's at tt and ss; at ff it
       ends first (``dal_trip_edges`` open there).
     - ``rest`` cases 1 to 3 (all rows met at every corner, CI of commit
       eb993f0)
   * - 19
     - The whole-circuit run takes about 30 CPU minutes a corner, mostly in
       640 bank transistors.
     - moderate
     - One driver per index serves both pins' units, 384 bank transistors;
       Gear at T/200 with its loss allowed for, and KLU.
     - CPU time of ``dal`` in the README
   * - 20
     - The plan booked the pins' mutual capacitance in C0.
     - serious
     - It counts in the load, and the bank unit is refitted.
     - ``rn.cl_final_pf`` at tt
   * - 21
     - Rf cannot restore the bank kicks and keep its loss at 1.5 pF.
     - serious
     - Open, as in 13.
     - ``dal`` XIN shift and ``rn_1p5`` at ff
   * - 22
     - The start-up ratio is thinnest at ff.
     - serious
     - The model reads 0.77 at tt and 0.94 at ff, so the ratio misses. gm
       below the 1.5 pF optimum is under way; the whole circuit at ff then
       changed trip more than once (design notes, start-up ratio, attempts 3
       and 4).
     - ``model.startup_ratio`` at every corner (open)
   * - 23
     - A warm restart clamps the pins on the ESD diodes for milliseconds.
     - serious
     - A restart case that requires READY again.
     - ``make restart`` (results in the README); the ``clock`` bench at 1 V
       with the ESD pair
   * - 24
     - A restart case that first runs to READY costs about 17 CPU minutes.
     - moderate
     - The restart case starts with the crystal at about the 3.7 pF
       motional current (1 uA).
     - ``make restart`` (results in the README)
   * - 25
     - The clock path stops with "timestep too small" at every corner with
       the kit's model, and runs clean with the PSP gate current off.
     - serious
     - Located in a diagnostic model copy: the channel gate current of input
       devices fed from high-impedance nodes feeds the output swing back. The
       StrongARM latch is replaced and the flip-flop's nodes hold 20 fF.
       All devices are thin-oxide: the squarer's disable switches are
       40 um long, the comparator's gates on o1 and o2 minimum-width, and
       each latch holds through an 8 um keeper; the clock path runs clean
       in all 12 cases. The nodes that a CLK edge drives hard (out3,
       out4, ckb, ckd and trip) carry 20 fF, with 2 um drivers on the last
       three, which cut the Newton iterates thrown more than 50 V from 1566
       to 62 in eight clock-bench cases (design notes).
     - ``clock`` rows (met at every corner and amplitude); ``dal`` to
       READY at every corner (met, CI of commit 44affce, schematic);
       ``make diagnostics`` on a SWIGATE-free copy
   * - 26
     - A trip_edges row over the whole dal run fails on a correct comparator.
     - serious
     - trip_edges counts from enable until branch 0 closes, and the ``trip``
       bench carries the same rows.
     - ``dal_trip_edges`` and ``dal_trip_to_sample`` on the dal run, and
       ``trip_ramp_edges`` and ``trip_ramp_to_sample`` on the trip bench's
       ramp (both pairs met at every corner, CI of commit 44affce)
   * - 27
     - XIN's DC shift mixes the core's self-bias with the bank kick.
     - serious
     - The kick is judged at the bottom plates; XIN's shift is printed only.
     - ``dal.bottom_open_mv`` (open)
   * - 28
     - The clock bench at two amplitudes misses the warm case and the
       restart, and a lower bound on edges passes a double-clocking squarer.
     - serious
     - Four amplitudes, 45 mV to 1 V with the ESD pair, and the edge count
       must equal the sine's 32 or 33 cycles.
     - ``clock_edges`` at every corner and amplitude
   * - 29
     - CI passes its CPU budget with the restart case inside it.
     - serious
     - The restart case is a make target.
     - CPU times in the README
   * - 30
     - A 'tool:' row does not fit stops that come from this design on the
       kit's model.
     - moderate
     - The clock and whole-circuit rows now run on the kit's model as it
       is; diagnostic runs on a model copy are recorded apart.
     - ``signoff/pending``; ``make diagnostics``, whose runs are in the
       design notes
   * - 31
     - A re-enable with the crystal ringing releases the pins at any phase,
       which offsets their DC by up to 0.4 V.
     - serious
     - The preset switches open over 0.5 to 1.1 crystal cycles per e-fold
       of resistance.
     - ``reenable_ready``, ``reenable_branches``, ``reenable_rn`` at tt
   * - 32
     - The bank was fitted to the small-signal load; at the settled amplitude
       the closed bank gave 4.11 pF.
     - serious
     - The load is read at the settled amplitude, and the unit MIM refitted.
     - ``rn.cl_final_pf`` at tt
