Design notes
============

Each design failure met while building KOMLET is kept here with its cause and
its fix.

Controller and its ngspice hook-up
----------------------------------

- **Double clock edges from the input bridge.** A slow CLK edge passed through
  the adc_bridge's undefined band as 0, x, 1, and the controller counted two
  rising edges for one. The cosim wrapper now holds each input at its last
  known level while the bridge reports x, which gives the two thresholds a
  Schmitt action. A wrapper testbench counts exactly 20 divided edges in 40
  clocks.
- **Wide ports hang the Icarus interface.** A 65-bit output port of the
  wrapper left ngspice looping, because the Icarus interface of d_cosim passes
  one 32-bit word a port. The wrapper has three output ports of at most 32
  bits (READY and two halves of the branch lines), which ngspice still sees as
  one output vector in order.
- **Every branch closed at the operating point.** XSPICE digital nodes are 0
  at the operating point and until Icarus first drives them, so plain load_n
  lines read 0 V and closed every branch for the first nanoseconds. The
  wrapper sends the inverted lines and an inverting dac_bridge restores
  load_n, so the operating point matches reset.
- **Icarus cannot restart in one ngspice session.** The rest bench first ran
  its three cases with alterparam and reset in one deck. Icarus refuses a
  second run in the same process, so the later cases ran with a dead
  controller that kept every branch open and would have passed whatever the
  detector did. The rest bench now runs one case a deck, and signoff steps the
  case parameter.

Bias and core
-------------

- **The planned bias resistor gives too little gm.** With the source of the
  K = 8 device above its bulk, gm_ref R stayed near 1.3 over every W/L
  tried, so 1.4 Mohm gave either 110 nA or 1.1 uS, not both. The rppd
  resistor is 1.12 Mohm, which gives 112 nA and 1.1 uS at tt.
- **Pseudo-resistor blocking both ways.** The first Rf was two diode-connected
  PMOS in series with their gates on the middle node, which blocks current in
  both directions. XIN stayed at VSS and the core did not oscillate. Rf is now
  an antiparallel pair.
- **Rf far above its planned range.** The antiparallel pair reads 0.36 Gohm at
  ff 70 C but 17.7 Gohm at tt and 641 Gohm at ss 0 C. XOUT then sits 83 to
  148 mV above XIN at DC, and the DC level is still settling 4 ms after
  enable. This is not fixed yet; a pseudo-resistor biased from the reference
  would hold it near the planned range.
- **bias_ok on a supply ramp.** A plain current comparator raised bias_ok at 2%
  of the reference current. The sink now sits on the degeneration node, which
  makes it a threshold on I_ref R, but with EN tied high bias_ok still rises at
  a supply of about 0.41 V at tt. The ``rest`` bench's ramp case shows whether
  the controller starts from reset there.
- **Operating point of the rn bench.** The open bottom plates of the bank float
  at about 0.2 pS, and ngspice fell back to a transient operating point with a
  positive R_N at ss 70 C. The rn deck adds 1 Tohm from every node to ground,
  which costs about 5 kohm of |R_N| at tt. With the squarer and detector on
  XIN the operating point at ss still needs the transient fallback, which
  signoff notes in its report.

Load banks
----------

- **Plain bank switch at the worst-loss point.** An off NMOS measured 17 to
  33 Mohm at ff 70 C for any length from 0.5 to 8 um, right at
  1/(w C_u) = 70 Mohm. The switch's source is now lifted to VDD while the
  branch is open, so the off switch sees a negative Vgs, and the open bank
  costs less than 6 kohm of |R_N|.
- **Bank leakage and simulation time.** Stacked pull-downs in the two local
  inverters cut the ff leakage of the banks from 651 nA to about 136 nA, but
  they made 896 bank transistors, and the whole-circuit run spent most of its
  time in them. The stacks were replaced by long single pull-downs, which
  leaves five transistors a unit.
- **Load figure and gm.** With |R_N| close to the pins' reactance, the small-
  signal admittance that the crystal sees depends on gm as well as on the
  capacitors. The first bench took 1.0 pF off the series capacitance, which
  mixes the crystal's C0 into the figure. It now takes C0 out of the
  admittance and reads the series capacitance of what is left.
- **Bank fitted to the small-signal load.** The fixed MIM and the unit were
  fitted to the load that an AC analysis at the bias point reads (3.707 pF at
  tt), where the core's full gm shifts the reactance that the crystal sees.
  At the settled amplitude the large-signal |R_N| has fallen to the ESR, and
  the crystal sees nearly the passive load, half a pin's capacitance plus the
  pins' mutual capacitance. The rn bench now holds a describing-function
  drive until the pins' DC settles and interpolates to Re Z = -ESR; it read
  4.114 pF at tt (sim, schematic). The open bank, and so the 1.5 pF start,
  is left as it was, and the unit MIM is refitted:

  * Attempt 1, unit 6.28 um (about 0.9 pF less on each closed pin): 3.703 pF
    at tt (sim). The static 3.7 pF start in the model is then faster, and the
    start-up ratio, a listed miss, rose from 0.7095 to 0.7840 at tt (+10.5%)
    and from 0.8610 to 0.9456 at ff (+9.8%; model bench, sim). Left out.
  * Attempt 2, unit 6.37 um: 3.7525 pF at tt, small-signal 3.2675 pF,
    rn_3p7 599.6 kohm and rn_1p5 961.3 kohm at tt, cl_start_pf 0.9704 pF
    against 0.9706 pF before (sim). The start-up ratio reads 0.7743 at tt
    (+9.1%), 0.9353 at ff (+8.6%) and 0.6689 at ss (0.6523 before, still
    met; model bench, sim). Kept.

  At ss the holds settle more slowly (the load still moves about 2 fF in the
  last 0.25 ms of the second hold, design run of attempt 1), so the ss
  figure may read low, by an estimated 0.01 to 0.02 pF; the row is a tt
  row.

Squarer, detector and comparator
--------------------------------

- **Comparator decisions on slow clock edges.** trip was set at a falling CLK
  edge against 65 mV of margin, because precharge began while the tail was
  still on. A local clock buffer in the comparator and a three-inverter driver
  in the squarer fixed it.
- **Comparator resolving inside one time step.** The StrongARM latch decided
  the wrong side in simulation, because it resolved in under 1 ns and the
  default charge tolerance ignores femtocoulomb nodes. The tail is now weak
  (0.3u/2u), and the trip bench runs with chgtol=1e-16.
- **Squarer lingering in its linear region.** Three high-gain stages on a slow
  sine stopped the runs with "timestep too small". A starved keeper on stage 2
  gives it some hysteresis. Stage 2 is a copy of stage 1, so that it switches
  at the bias point of stage 1's output.
- **Squarer and detector dead after enable.** XIN rising from VSS pushed the
  AC-coupled input by 0.3 V, and the pseudo-resistors slew at pA. A start
  window of about 0.2 ms now ties the squarer's input to its output and the
  detector's low-pass node to vbn, which equals the XIN bias level because the
  core copies the reference device.
- **False trips at enable.** vpk followed XIN up from VSS, and replica gate
  leakage lifted the low-pass node while disabled. vpk is held at VDD with its
  follower open during the start window, and the low-pass node is tied to vbn.
- **Threshold above the settled amplitude.** A 9:1 replica put the trip near
  150 mV against a settled amplitude near 100 mV. The replica ratio is 1.5 and
  the followers run at 1.6 nA, which puts the trip at 55 mV against 93 mV at
  tt.
- **Whole-circuit run stalled at the end of the start window.** When the
  detector releases vpk from VDD, the peak follower turns on hard and kicks
  XIN through its gate capacitance, and the transient stopped with "timestep
  too small" on the floating middle node of the low-pass pseudo-resistor. A
  1 fF wire load estimate on that node lets the run go on. The kick itself is
  a design fault that is not fixed yet: the hold node should be preset near
  its no-signal level rather than at VDD.

Benches
-------

- **Trapezoidal integration on the ESD diodes.** At 400 steps a cycle,
  trapezoidal integration rang on the internal node of the ESD diodes' series
  resistance (a time constant below 1 ps) and stopped the whole-circuit run.
  Every bench with the crystal uses Gear, with the loss that Gear adds to
  the crystal's arm at the bench's step taken out of its series resistor
  (``gear_loss``), which the ring-down test proves.
- **Simulation time of the whole circuit.** The whole-circuit run takes about
  35 time points per microsecond and 12 ms of CPU per point, mostly in the
  bank transistors, so the ``dal`` bench runs for most of an hour a corner.
  The trip bench stands in kit MIMs for the open banks, which the rn bench
  measures on their own.
- **CI over its two hours.** The CI run of the submission at commit 941770b
  did not finish within its 7200 s: the spec check alone took 6252 s there.
  In the CI run of commit edc659b here it took 6659 s and the planted faults
  1111 s more (130 minutes in all, 805 CPU minutes on 8 cores). Three causes,
  read from the run folders' times and ngspice's ``rusage``: (1) at ss every
  deck with the banks ran about twice as long as at tt (dal 68 against 31
  minutes), because SPARSE 1.3 pivoted on the first solution's values and
  filled the matrix with 19559 entries against 1670 at tt, so that the LU
  factor took as long as the devices (228 against 97 s for 0.4 ms of the
  dal deck); (2) the whole circuit steps at its limit, T/800, on nearly
  every time point (10906 points in 0.4 ms, 2.2 Newton iterations each),
  so its cost is that limit; (3) signoff starts the runs in the order of the
  rows, and the re-enable runs (46 minutes each for the two that run to
  READY) began at 62 minutes, behind the trip bench's 20 mismatch samples and
  the rest runs. Fix: KLU for every simulation (ss ran the same 0.4 ms in
  115 s; at tt a 1.5 ms dal window gives the same trip and ramp times to
  seven digits); Gear at T/400 with Gear's own loss taken out of the crystal's
  series resistor (a 1.5 ms dal window at tt ran in 290 s against 444 s);
  the re-enable rows first among the project's rows. The rn deck keeps
  SPARSE: with KLU its operating point at tt failed with a singular matrix
  at an open unit's bottom plate (CI run of commit 1f155db, ended after
  16 minutes), while ss ran in 14 minutes against 41. The model bench
  keeps SPARSE as well: with KLU its enable run at ss ran past the bench's
  30 minutes, and the transistors' growth rate moved by 9% at tt and 4% at
  ff (CI run of commit 294e0c9, spec check 4050 s). Tried and not kept:
  reltol 1e-3 in the trip bench (the threshold ratio of the mismatch samples
  spread from 0.18 to 0.42 against 0.36 to 0.42, and tt stopped on the ESD
  diode), the trip bench with ngspice's default chgtol (trip_to_sample read
  21.3 us against 16.1 us), reltol 1e-3 in the rn bench (stopped at 7.0 ms on
  the ESD diode), and trapezoidal integration at T/400 (the average supply
  current read 26, 22 and -107 uA at tt, ss and ff).
  The CI run of commit 7b1eee8 took 88 minutes of wall time and 581 CPU
  minutes (spec check 4192 s, planted faults 1021 s), with the dal bench at
  18, 17 and 18 minutes a corner.
- **CI over its two hours, a second time.** The CI run of the submission at
  commit 291dac9 did not finish within its 7200 s: the spec check alone took
  6933 s, and the model bench at ss passed its 30-minute time-out. The
  machine ran slower than in the CI run of commit 7b1eee8: a trip run took
  8 minutes with two other runs beside it (design run), and 12 to 17
  minutes in a local CI run of commit 626d818, against about 6. In that
  local run the rn bench at ss, on SPARSE, was still running after 100
  minutes (39 in the run of commit 7b1eee8), so it set the spec check's
  length. Fix: (1) the rn bench on KLU, with ``rshunt`` (1e15 ohm from every
  node to ground) so that KLU finds the operating point with the open units'
  bottom plates floating; at ss it ran in 20.5 minutes beside six other
  runs, with rn_3p7 488.71 kohm and cl_final 3.9265 pF (488.7 and 3.9266 in
  the CI run of commit 7b1eee8), and at tt in 21.3 minutes against 25 on
  SPARSE side by side, with the same cl_final, 3.7523 pF, and rn_1p5 961.49
  against 961.23 kohm (design runs); (2) the benches with the crystal at 200
  steps a cycle, with Gear's 30.1 kohm there allowed for: the dal deck at tt
  ran in 17.5 against 22.2 minutes side by side, with trip at 0.7383 against
  0.7307 ms, READY at 5.2735 against 5.2723 ms and the settled current
  0.6053 against 0.6039 uA; at ss and ff it read READY at 5.3071 and
  5.1476 ms, the settled current 0.352 and 0.953 uA and the open plates
  1495.2 and 1591.4 mV, within 0.6% of the CI run of commit 7b1eee8, with
  one trip edge at each corner, the rest bench at ss read no trip, no
  branch and 26 warm edges, and the re-enable with half the current left
  (phase 0) read 674.3 kohm against 666.8 to 673.0 (design runs); (3) the
  model bench's time-out at 60 minutes.
  Tried and not kept: the trip bench's ramp in a second run from rest, after
  the search, in place of the 64 cycles held at the ramp start (6.2 against
  8 minutes), because the threshold then read 257.7 against 223.7 mV at tt,
  which is not traced yet (signoff/pending, trip_ramp_start); and ngspice's
  default trtol in the trip bench (4.0 minutes), because trip then changed
  3 times on the ramp at tt against once.
- **Held-drive readings scattered by their window ends.** The first reading
  of the load at the settled amplitude used ngspice's ``meas avg`` over
  8-cycle windows, whose ends fall between time points; the load moved by up
  to 11 fF between windows 0.25 ms apart (design runs, tt, ss and ff), which
  looked like an unsettled hold. The rn post script now integrates the
  fundamental with the window ends interpolated (``model::impedance``), and
  holds at tt and ff now move by at most 0.13 fF (design runs and CI).

Convergence of the clock path
-----------------------------

- **Gate current fed back into high-impedance nodes.** The clock-path bench
  (bias, squarer, detector and comparator strobed by its own CLK, XIN from a
  sine through 10 kohm) stopped with "timestep too small" within about 1 ms at
  tt, also with the squarer alone and ideal bias sources. In a diagnostic copy
  of the kit's lv model the PSP gate-current terms were switched off per device:
  the runs ran clean with the channel gate current (IGINV) off and still
  stopped with only the overlap gate current (IGOV) off. In a reduced deck of
  two starved inverters (8 transistors) the stop went away when the channel
  gate current of either input device of the second stage was off, and stayed
  when it was off everywhere else. The cause is the input devices' channel
  gate current, which depends on their drain and so feeds the stage's output
  swing back into the high-impedance node that drives their gates. A
  0.5u/0.5u PMOS at |Vgs| near 0.9 V passes about 10 pS of dIg/dVd, which
  against a gigaohm node and a stage gain near 100 gives a loop gain near 1.
  A squarer whose starved stages have their input devices at the rails and
  the mirror devices next to the output, so the output swing never reaches an
  input device, with minimum-size inputs on the second stage, ran 5 ms alone
  at 18 of 18 corner and amplitude cases (45 mV to 1 V, design runs with
  ideal bias sources), against 5 of 9 before.
- **Shielded squarer without an operating point.** In the ``rn`` bench at tt
  the operating-point search failed with that squarer (gmin and source
  stepping, then the transient operating point), with a pseudo-resistor of
  either kind and with node sets on its stages. Only a 10 Gohm node shunt
  found it, which costs most of |R_N|. The committed squarer is still the
  first cut's, whose operating point the ``rn`` bench finds in seconds, so
  the ``rn`` rows keep holding. The shielded stages come back once their DC
  loop is understood.
- **StrongARM comparator.** Every clock edge made the dynamic latch
  regenerate on its analog inputs, with floating stack nodes bootstrapped as
  high as 1.65 V. The comparator is now a 10 nA preamplifier and a shielded
  gain stage that compare continuously, and a static master-slave flip-flop
  that samples on CLK's falling edge, so trip changes only then.
- **Spontaneous flips of the static flip-flop.** In design runs of the whole
  clock path a latch of the new comparator flipped within one time step while
  its clock phase held it and its input did not change, which put short
  pulses on trip (13 rising edges at tt and 1 V in 5 ms). The flips sit where
  the squarer's first stage slews, and they remained with the gate current
  switched off in every comparator device, so they are the solver landing
  in the latch's other state, not the gate-current loop. With only 2 fF of
  wiring on each latch node the node's capacitance adds less than 1 uS to the
  step's matrix against tens of microsiemens of device conductance. Each of
  the six flip-flop nodes now carries about 20 fF of MIM, which took the same
  run to one trip edge. Runs with the shielded squarer still showed 1 to 14
  edges at some corners, so trip_edges stays a printed figure.
- **Comparator master latch not cleared.** The flip-flop cleared only its
  slave while disabled. With no clock after enable the slave followed the
  master, whose power-up state is arbitrary, so the rest bench saw trip set
  in its cold case at tt and ss. The master's feedback inverter is now a NAND
  with en_i. The rest bench at tt then reads no trip, no branch and 26 warm
  clock edges in its three cases. At ss the supply-ramp case still trips
  once, and the warm case stops at 1.81 ms (ss) and 0.74 ms (ff).
- **Attempt 4: shielded squarer with a body-tied pseudo-resistor.** With the
  first cut's pseudo-resistor (the PMOS bodies tied to their middle node)
  in the shielded squarer and the comparator above, 11 of 12 clock-path design
  runs (tt, ss and ff at 45 mV, 70 mV, 0.5 V and 1 V) reached 5 ms with 33
  CLK edges from 4 to 5 ms. tt at 1 V stopped at 2.29 ms. The ``rn`` bench
  still found no operating point at tt with it, with and without the node
  shunt, with node sets on the bias lines and the squarer's stages, and with
  the transient operating point run for up to 3 ms with a supply ramp. The
  failure does not depend on the squarer's start window or its output
  buffers. It went away when the gate current was off in the squarer's four
  current-source devices alone, whose gates sit on vbp and vbn and whose
  drains, in the shielded order, are the stage outputs. The shielded order
  thus moves the gate-current loop from the input devices onto the shared
  bias lines. The squarer stays the first cut's.
- **Diagnostic runs on a SWIGATE-free model copy.** ``make diagnostics``
  copies the kit's ngspice models into build/diag, sets SWIGATE to 0 in the
  lv parameters, and runs the clock bench at its four amplitudes and the dal
  bench at tt, ss and ff on the committed cells. Its table is a diagnostic,
  never a sign-off figure. On that copy the committed clock path gave 33 CLK
  edges from 4 to 5 ms at 100% and 0% of VDD in all 12 cases, so the
  first-cut squarer's stops are the gate-current loop alone. trip toggled 6
  to 11 times at 45 and 70 mV and 66 to 87 times at 0.7 and 1 V in those
  runs, so the comparator's decision is not clean on that copy either.
  The dal bench at tt on that copy ran 16.1 ms and then stopped with
  "timestep too small" at XIN. It never tripped: the deck's pre-charge of
  100 nA of motional current puts only about 85 mV on XIN, and the envelope
  grew to about 115 mV by the stop, short of the 230 mV threshold. The dal
  runs at ss and ff on the copy were stopped after about an hour of CPU time
  each to free the machine for CI, with no figure.
- **Attempt 5: thick-oxide gates on every high-impedance node.** The kit's
  thick-oxide devices (sg13_hv_nmos and sg13_hv_pmos) carry no gate current
  in its model: a 2 um by 2 um device at 1.2 V on its gate passes exactly
  0 A, against 1.85 nA for the thin-oxide one. The squarer was rebuilt with
  them, and so were the comparator's preamplifier inputs and the two gates
  fed from o1 and o2. The steps, each run on the clock-path deck at tt, ss
  and ff and at 45 mV, 70 mV, 0.5 V and 1 V (design runs, kit model as it
  is):

  * The first cut's squarer with only its four input devices thick-oxide
    stopped in all 12 cases. Every device thick-oxide ran all 12 cases to
    5 ms but gave no clock, because its thick-oxide pseudo-resistor leaks
    30 times less than the thin-oxide one (0.2 fA at ss) and its start
    switch cannot pass mid-rail at ss 1.08 V.
  * Thick-oxide current sources on local bias lines (a thick-oxide diode
    fed from vbp and one fed from vbn), so that no thin-oxide gate sees a
    stage output. The keeper of stage 2 still stopped the runs at its
    regenerative edge, also with a SWIGATE-free copy of the thin-oxide
    model; without it 8 of 12 ran clean.
  * 20 fF of MIM on out1 and out2 slow each stage edge to about 1 V/us, and
    then no case stopped; 10 of 12 gave 33 edges. The two misses were ss at
    45 and 70 mV, where in1 drifted off the switching point because the
    pseudo-resistor passes only femtoamperes there.
  * in1 is now biased from vrep, the input of a diode-connected replica of
    stage 1, through a thick-oxide PMOS (M_rpr) whose source-gate voltage is
    set by a diode 10 times wider (M_rdp) at about 1.6 nA. Its current from
    vrep toward in1 is bounded at about 160 pA, and it reads about
    200 Mohm near vrep. A first version with an NMOS ran into the body
    effect at ss: its gate line rose to VDD and the resistor lost its bias.
    With 100 times the ratio (16 pA) CLK stopped for more than 2 ms after
    the amplitude fell from 0.56 V to 0.1 V, so the ratio is 10.
  * At ss 1.08 V 0 C two thick-oxide thresholds nearly fill the supply, so
    stage 1 and its replica are 5 um / 1 um (PMOS / NMOS) at 0.5 um length.
  * While disabled, out1, in1, vrep and vgp are pulled to VSS. Without
    these pulls the trip bench found no operating point.
  * The comparator's remaining stops (ss at 45 mV, at 31 us) went away once
    M_in_pk, M_in_th, M_g_p, M_d_p and M_d_n were thick-oxide.

  * The squarer recovers slowly from a step down in amplitude, because
    M_rpr restores in1 with its bounded current. After the trip bench's
    search at the settled amplitude, the drive drops to 0.2 of it, and
    with 16 cycles of hold CLK had not resumed at ss, so trip was still
    set when the ramp began (threshold_ratio 0). The same bench with the
    first cut's squarer read 0.3935 at ss. The bench now holds 64 cycles
    (2 ms) before its ramp, and then reads 0.4066, 0.3782 and 0.5278 at tt,
    ss and ff (sim). A 3 times stronger bound (M_irn at 13 um) cost every
    clock case at 45 and 70 mV, so it was not kept.

  * In CI (commit e3e448a) samples 12 and 18 of the trip bench's 20
    mismatch samples at tt still had trip set when the ramp began, after
    the 64-cycle hold, and read a threshold ratio of 0; the other 18 read
    0.3771 to 0.4309. Cause: M_rpr bounds only the current toward in1. The
    current back toward vrep grows exponentially once in1 is above vrep, so
    a large swing clamps in1's peak at about vrep + 40 mV and pushes its
    centre down. After the search, with 107 mV on XIN, in1 ran from 0.578
    to 0.738 V against vrep at 0.697 V in sample 12 (the trip bench rerun
    with the squarer's nodes saved), and out1 never fell below 0.81 V, so
    the squarer gave no CLK for more than 60 cycles and trip held. The 40 mV
    left for stage 1's offset against its replica is about two sigma of
    that offset.
    Fix: M_rnr, a thin-oxide NMOS whose gate (vgn) sits on a diode (M_rdn)
    above vrep, in series with M_rpr. Each device of the pair bounds one
    direction, so in1 stays centred on vrep at any swing. M_rdn is fed by a
    mirrored copy of M_irn's current, so that it puts back into vrep what
    M_irn draws. A thick-oxide NMOS here had no headroom at ss. With M_rdn
    at 3 um / 0.5 um, vgn sat only 33 mV above vrep at ff 70 C, and with
    M_rnr as strong as M_rdn the NMOS no longer bounded anything, so both
    are 8 um long at a 1:10 ratio. Design runs of the squarer alone (schematic), with
    XIN at 0.1 V, then 0.6 V for 0.8 ms, then 0.1 V again, 80 mV lower:
    in1's centre sits 1 mV above vrep at tt at 0.1 V and 33 mV below it at
    0.6 V. The offsets are +17 and +61 mV at ss, and -24 mV and -0.34 V at
    ff, where the NMOS half is the stronger. After the step down, CLK misses
    one cycle at tt, none at ss and three at ff.
    Results (sim, schematic): the clock bench gives 33 CLK edges and 100.1
    to 100.8% high in all 12 cases. The trip bench reads threshold ratios
    of 0.4044, 0.3731 and 0.5287 at tt, ss and ff, and 0.3552 to 0.4434
    over the 20 mismatch samples (samples 12 and 18: 0.4314 and 0.4434).

  The result ran 12 of 12 cases clean with 33 CLK edges from 4 to 5 ms. The
  rn bench then finds its operating point at every corner without a node
  shunt, so the 1 Tohm shunt of its deck is gone. rn_1p5 at ff reads
  797.7 kohm without it (1129.8 with it), in line with the model bench's
  sweep (814 kohm at 20 nA), so the shunt was what set the two apart. The
  fixed MIM grew from 35 um to 36.2 um because the new squarer loads XIN
  less: cl_final_pf at tt read 3.636 with 35 um and 3.705 with 36.2 um
  (sim).
- **Whole-circuit stop at ff after the bank unit's refit.** The CI run of
  commit eb993f0 (unit MIM 6.37 um) stopped the dal bench at ff with
  "timestep too small" at 0.4177 ms, "cause unrecorded". The same folder ran
  past that point with 6.36 or 6.38 um units, at reltol 1e-4, and on the
  SWIGATE-free model copy, and the CI run of commit 2a84f91 (7.0 um unit)
  reached READY at ff, so the stop sits on one step of the solver's path,
  not on a level that the circuit reaches. The whole dal deck at reltol
  1e-4 is no way out: it stopped at ff at 1.363 ms and at tt at 1.428 ms,
  as branches closed, with "trouble with node xin".

  What the design runs of that deck at ff showed (kit model as it is,
  schematic):

  * With ``set ngdebug`` ngspice reports a NaN node at the failing step:
    one Newton iterate went NaN, and each retry at an eighth of the step
    starts from it, since the kit's OSDI transistors read their voltages
    from the last iterate, until the step is below delmin. ``.option
    itl4=30`` and ``itl4=100`` stop at the same point on the same path, and
    ``.option klu`` in place of Sparse only moves the path.
  * The run repeats exactly when stopped after a count of time points and
    resumed (``stop after 11600``, then ``resume``), so a change can be
    tried from the same state. With SWIGATE set to 0 by ``altermod`` on
    every thin-oxide device, on the comparator's, on its slave latch's ten
    or on the bias cell's, the run went on to 0.45 ms; on the squarer's,
    detector's, core's, bank's (384), load inverters', master latch's or
    output inverter's, or on any part of the slave latch alone, it stopped
    at the same point. On the clock-bench stop of attempt 1 below the same
    test went on with any group, so it names no device: the NaN belongs to
    the one step.
  * Both stops traced sit at the same edge: out2 falls at about 0.7 V/us
    through the first buffer's threshold and out3 speeds up (7.7 to 18
    V/us over the last accepted steps of 15 to 40 ns), so the next trial
    step must flip the first buffer, the second and the CLK driver at once.
  * How often the stop strikes was counted on the clock bench at 16
    amplitudes from 45 mV to 1.1 V at each corner (48 runs of 5 ms, CLK
    edges counted from 4 to 5 ms; a scratch sweep of the bench's deck, not a
    make target): the committed cells stopped once (ss at 0.3 V, 2.02 ms),
    and with ``.option klu`` once in 15 runs (tt at 0.5 V). Every other run
    gave 33 edges.
  * A diagnostic copy of the kit's PSP source, compiled with OpenVAF in a
    scratch folder and never used by a bench that signs off, prints every
    evaluation in which a device's internal drain, gate or body node lies
    more than 50 V from its source. On the clock bench at tt and 1 V it
    printed 16 such Newton iterates after t = 0 with the committed
    comparator, all in the flip-flop at two CLK edges (about 80 V), and the
    run went on; with attempt 1's thick-oxide comparator it printed 733, on
    the local clock, the flip-flop, the output inverter and the CLK driver,
    and the last 32 fell in the failing trial step at 0.414646 ms, where the
    output inverter's drain reached about 1 kV and its internal body node
    5.3 kV. ngspice limits the Newton step of its built-in devices, but the
    kit's OSDI transistors have no such limit, so a node of a few fF at a
    CLK edge can be thrown hundreds of volts in one iteration. The NaN most
    likely grows from such an iterate, though the copy's own test for
    non-finite currents and charges printed nothing, so where the first NaN
    arises is not shown. In the dal deck at ff on that copy, whose compiled
    arithmetic differs slightly from the kit's file so that the run took
    another path and passed 0.45 ms, 4 such iterates fell at 0.385 ms, on
    the squarer's stage 2, whose node sink2 (between M_n2 and its current
    source) was thrown about 1 kV. The count of these iterates is a far
    finer measure than the count of stops.

  Attempts, each judged on the clock bench's own twelve cases first:

  * Attempt 1: every logic device of the comparator (local clock, run NOR,
    enables, flip-flop and output, 34 devices) thick-oxide at 0.45 um. The
    dal runs at tt and ff reached READY at 5.272 and 5.177 ms with 64
    branches (ss was stopped unfinished to free the machine), but the clock
    bench stopped at tt and 1 V at 0.4145 ms, at the out3 edge, once in 17
    sweep runs. Not kept.
  * Attempt 2: 20 fF of MIM on out3, as on out1 and out2, so that the first
    buffer's output is slewed by its own current. The dal run at ff reached
    READY at 5.146 ms with 64 branches, but the clock bench stopped at ss
    and 1 V (2.08 ms) and at ss and 0.8 V (3.60 ms), twice in 44 sweep
    runs. Not kept.
  * Attempt 3: a bench charge tolerance below the charge that a
    femtofarad node swings. ngspice's default ``chgtol`` of 1e-14 C is more
    than the about 4e-15 C that out3 or out4 swings, so at those nodes the
    truncation-error tolerance is set by chgtol rather than by their own
    charge, and a trial step may cross much of their edge. With
    ``.option chgtol=1e-16`` on the committed cells all 48 runs of the
    clock sweep gave 33 edges, at about twice the time points a run. The
    dal run at ff with it (committed cells) passed the old stop, tripped at
    0.439 ms and stopped at 2.095 ms, with 13 branches closed, "trouble with
    node xin", as the reltol 1e-4 runs did at a closing branch. Not kept:
    it moves the whole-circuit stop to the branch closings.

  * Attempt 4, kept: the iterates counted node by node. The diagnostic
    copy now prints the device's name, and the clock bench was run on it at
    eight cases (tt at 70 mV and 1 V, ss at 45 mV, 0.3, 0.8 and 1 V, ff at
    70 mV and 1 V; design runs, schematic). Counted after t = 0, the
    committed cells gave 1566 evaluations with a terminal more than 50 V
    from the source, at 26 to 60 time points a run, up to 86 kV (out4 at tt
    and 70 mV). They sat on out4 and CLK (the squarer's second buffer and
    driver), on ckb and ckd (the comparator's local clock, with no MIM and
    minimum-length drivers), on the flip-flop's nodes and on trip. Each of
    these nodes had a few fF and a driver of tens of microamperes, so one
    Newton step across an edge moves it by the driver's current times the
    step over its capacitance: hundreds of volts at a step of tens of ns.
    Steps, on the same eight cases:

    - 20 fF of MIM on out3, out4, ckb and ckd: 192 iterates, none at tt
      and 1 V or at ff; the rest on ckd, the flip-flop and trip at ss.
    - With the local clock's four devices and the output inverter 2 um
      long in place of 0.13 um, and 20 fF on trip as well: 62 iterates, at
      most 4 time points a run and at most 337 V, all but 4 of them on the
      slave latch at ss.
    - The flip-flop's 20 devices 1 um long as well: 107. Not kept.

    Kept: the second step. The kit's model as it is then gave 33 CLK edges
    in all 48 runs of the clock sweep, with no stop (16 amplitudes from
    45 mV to 1.1 V at each corner, 5 ms each, edges counted from 4 to
    5 ms), against one stop in 48 with the committed cells. The dal run at
    ff on it (design run, schematic) tripped at 0.4389 ms, reached READY at
    5.146 ms with 64 branches and read trip_edges 1 (3 in the CI of commit
    2a84f91), trip_to_sample 9.16 us, bias ripple 1.529 mV and bottom_open
    1591 mV. The MIMs add about 0.8 nA each at 32 kHz. The CI run of
    commit edc659b read the same at ff and reached READY at tt and ss too
    (5.272 and 5.306 ms, 64 branches, trip_edges 1 at every corner); the
    settled current at tt went from 0.600 to 0.607 uA, and the clock bench
    read 0 trip edges below the threshold and 1 above it in all 12 cases.

Thin-oxide squarer and comparator
---------------------------------

The squarer (44 of 49 MOS) and the comparator (5 of 44) were built on the
kit's thick-oxide devices, against the specification's sg13_lv for every MOS.
All 184 MOS of the shipped cells are now sg13_lv, which tests/test_mos_lv.tcl
counts. No attempt below keeps an sg13_hv device. Each was run on the
clock bench's 12 cases, and all but the first on the rest bench's 9
(``signoff sim``, schematic, kit model as it is).

- **Attempt 1: the same sizes on thin oxide.** The clock bench gave 33 CLK
  edges in all 12 cases, but at tt and 70 mV trip rose at 0.3294 ms and fell
  7 us later. A rerun with the comparator's nodes saved showed the slave
  latch go to its other state within one time step while CLK was high and
  its input did not change, the solver flip described above.
- **Attempt 2: 8 um keepers in the flip-flop.** The stages that close each
  latch's loop (M_m2p, M_m2n, M_m2pb and M_m2nb in the master's NAND with
  run, M_s2p and M_s2n in the slave's feedback inverter) are 8 um long in
  place of 0.13 um, so each latch holds through a weak keeper that its
  transmission gate overrides, and its 20 fF node is no longer swamped by
  tens of microsiemens in one step. The rest bench's warm case at ff then
  gave no CLK edge (20 needed), and the clock bench at tt and 70 mV stopped
  at 13.5 us, as out2 fell after enable. At ff 70 C the thin-oxide switches
  that pull out1, vrep, vgp and vgn to VSS while disabled (0.3 by 0.45 um)
  leaked nanoamperes while off: in the operating point (a scratch deck of
  the bias cell and the squarer alone at ff 70 C, schematic) M_src1 carried
  40.5 nA against 36.0 nA in M_sink1, M_rdp 8.3 nA against 5.6 nA from
  M_irn, and out1 sat at 1.233 V against vrep at 1.099 V, where stage 1 has
  little gain. The crystal's 20 mV of swing on XIN moved out1 by 38 mV.
- **Attempt 3: long switches, small gates.** Every such switch became 0.15
  by 40 um (a 0.15 by 4 um switch still leaked 2.0 nA out of out1), the
  stage-1, stage-2 and replica devices 1 and 0.3 um wide, and the buffers,
  the driver and the comparator's inverter on o2 (M_d_p, M_d_n) 1 to 2 um
  long, near the drive of the thick-oxide devices that they replace; M_g_p
  is a minimum device. The rest bench met its rows in all 9 cases (26 warm
  edges at ff), but the clock bench stopped at tt and ss at 0.7 V, at
  0.563 and 0.778 ms. The stop at tt came as out1 rose through stage 2's
  threshold; the one at ss was not traced.
- **Attempt 4, kept: the stage devices back at 5 and 1 um wide.** With the
  stage and replica devices at their former widths (5 um PMOS, 1 um NMOS,
  0.5 um long) and the rest of attempt 3, and the squarer's window timer
  made a copy of the detector's (source 0.15 by 104 um on vbp, clear and
  release inverter of the detector's sizes), the clock bench gave 33 edges
  in all 12 cases, with trip_edges 0 at 45 and 70 mV and 1 at 0.7 and 1 V,
  and the rest bench met its rows in all 9. At ff 70 C out1 then sits at
  1.169 V against vrep at 1.113 V (the same operating-point deck). In 1.3 ms windows of
  the clock bench at 45 mV the window ended at 0.435, 0.785 and 0.670 ms at
  tt, ss and ff, after the detector's hold (0.331, 0.601 and 0.345 ms), and
  in1's preset ended at 0.068, 0.094 and 0.049 ms (enable at 10 us).
  Design runs of attempt 4 (``signoff sim``, schematic): the trip bench read
  threshold ratios of 0.4050, 0.3713 and 0.5284 at tt, ss and ff (223.41,
  202.29 and 274.37 mV, one edge on each ramp) and 0.3624 to 0.4233 over
  its 20 mismatch samples at tt; the dal bench changed trip once and closed
  64 branches at every corner, with bottom_open 1417.2, 1496.0 and
  1590.5 mV (still the listed miss); the rn bench read cl_final 3.7548 pF
  at tt, rn_3p7 595.6, 484.7 and 706.0 kohm and rn_1p5 959.0, 978.6 and
  843.3 kohm; and the re-enable cases reached READY 5.111 and 5.065 ms
  after the re-enable with 64 branches (phases 0 and 2), and read 666.9 to
  671.5 kohm with half the current left. Every row that held on the
  thick-oxide cells holds.
  Over the clock sweep (16 amplitudes from 45 mV to 1.1 V at each corner,
  5 ms each, design runs) 47 of 48 runs gave 33 edges, with trip_edges 0
  up to 0.2 V and 1 from 0.3 V. The run at ss and 0.15 V stopped with
  "timestep too small" at 2.992 ms, as out2 rose at about 0.7 V/us into the
  first buffer's threshold, the edge of the earlier stops. The thick-oxide
  cells ran all 48. The stop is not traced yet and is listed in
  ``signoff/pending`` (clock_sweep).
  The CI run of commit 44affce read the same trip, dal, rn, rest, clock
  and re-enable figures as these design runs. The settled current after
  READY rose from 0.605, 0.352 and 0.953 uA to 0.689, 0.401 and 1.198 uA
  at tt, ss and ff (dal bench; the 1.5 uA limit holds at tt). In the
  squarer's operating point at tt each stage and the replica carry
  22.6 nA against 17.6 nA and M_irn and M_irn2 5.2 nA against 1.1 nA,
  about 23 nA more in all; where the rest of the rise comes from is not
  traced.

Bias lines
----------

- **Ripple above 2 mV at ss and ff.** With the 1.35 pF MIM inside xo_bias on
  each line, the dal run read 0.898, 3.392 and 2.754 mV of peak-to-peak
  ripple over the ramp at tt, ss and ff (sim, schematic, commit 1b0523a), against 2 mV
  allowed. The top level then added 2 pF of kit MIM on each line, so vbp
  and vbn carried 3.35 pF, and the bias bench carries the same MIMs as loads.
  The dal run then reads 0.582, 1.971 and 1.794 mV (CI of commit f60f967, schematic), thin at ss. The
  bias start-up grows from 118.4, 150.9 and 75.6 us to 237.9, 295.3 and
  145.4 us, inside the 500 us limit, and the loop gain does not move.
- **Ripple above 2 mV at ss again.** The CI run of commit 5262215 read
  2.142 mV at ss. A rerun of the dal deck at ss with the squarer's preset
  timer (schematic) read the same 2.142 mV and showed its shape: the
  ripple grew from about 0.5 to 2.1 mV over the ramp as branches closed,
  and in each cycle vbp rose by 1.7 mV while XOUT was above about 0.95 V.
  XOUT peaked at 1.156 V, above the 1.08 V supply, because the bank kicks
  had moved XIN's DC down by 278 mV; M_src then leaves saturation and its
  channel charge couples to vbp. Fix: the top-level MIMs grow to 45 um
  (3 pF), so each line carries 4.4 pF. Rf raised over the ramp
  (rf_boost, open) would remove the cause. The CI run of commit 2a84f91
  reads 1.040, 1.827 and 1.526 mV at tt, ss and ff, and the bias start-up
  299.1, 368.6 and 180.5 us (schematic).

Bank kick
---------

- **Open bottom plates cannot be held at VSS.** An open unit's bottom plate
  follows its pin's swing through the unit MIM, because it has only about
  1 fF to ground. Held near VSS on average it would dip to about -0.47 V,
  where the open switch (gate at VSS) turns on and pumps it back up, so its
  average settles near the pin amplitude (0.38 to 0.63 V in a full-bank design
  run with 0.5 V sines on both pins). A 10 Gohm bleed still left 0.24 to
  0.48 V, and a PMOS hold reached 0.08 to 0.12 V only by costing about 5 nS
  a unit, far past the loss budget. The shared-driver bank therefore has no
  hold path, and closing a branch still draws C_u times the plate level from
  the pin. The other fix of the review, Rf lowered from the trip until READY,
  is not built yet.

Core amplitude
--------------

- **The drain swing sets the amplitude, but at 0.65 to 0.78 V.** With Rf's
  current bounded both ways (a tail-limited pair, about 0.36 nA at tt), the
  describing-function runs settled at 779, 738 and 651 mV (tt, ss, ff), a
  spread of 1.20x. Runs with an ideal bounded element showed that this is the
  core's own rail-to-rail drain swing, so a lower amplitude needs a limit on
  the drain swing itself. Rf reads 91 Mohm at DC at ff 70 C, where its long
  devices leak close to their bias current.

Detector threshold
------------------

- **First-cut threshold pair retired.** The rows threshold_fixed (at most
  70 mV) and settled_floor (at least 87.5 mV) were derived for the first
  cut's threefold amplitude spread and were never met. They are replaced by
  threshold_ceiling (at most 300 mV) and settled_minimum (at least 375 mV),
  which keep the same 0.8 ratio for the amplitude that the drain swing sets.
- **Threshold from a current-density ratio.** The peak follower runs about
  130 times denser than the replica follower at the same current, which puts
  vth about 0.15 V below vpk at zero signal and the trip between 0.21 and
  0.27 V of XIN amplitude over tt, ss, ff and the two supply and temperature
  crossings (tt models). The threshold is PTAT, so it does not follow the
  supply-bound amplitude. XIN's level is tracked by a slew-limited follower in
  place of the pseudo-resistor, whose middle node floated.

Reset state
-----------

- **trip set with no clock running.** The rest bench set trip once in the
  supply-ramp case at every corner and in the cold case at tt (CI of commit
  e3e448a). A rerun of both tt cases with the squarer's and the detector's
  hold nodes saved (design runs, 0.9 ms) showed two causes:

  * Cold case: the squarer's start window ended at 0.276 ms, but the
    detector's at 0.471 ms. The one CLK edge that the squarer's release
    gives (0.278 ms) found vpk and vth still rising together, 2.4 mV apart,
    and the comparator read a trip.
  * Supply ramp: with EN tied to the supply, en_i rises with it, so nothing
    clears the comparator's flip-flop. It powered up set (trip followed VDD
    from 0.05 ms) and stayed so until the first CLK edge.

  Fix: the squarer's timer source is 120 um long in place of 40 um, which
  moves the end of its window to 0.545 ms at tt, after the detector's. The
  window also leaves the squarer as the output hold: the comparator clears
  both latches with run, the NOR of en_b and hold, so trip is low until the
  first CLK edge after the window. Rest bench (sim, schematic), every
  corner: no trip and no closed branch in the cold and ramp cases, and 26
  CLK edges in the warm case. The clock bench still gives 33 edges in all
  12 cases, and the trip bench's rows hold (0.4051, 0.3686 and 0.5286 at
  tt, ss and ff, 0.3531 to 0.4437 over the 20 samples).

- **The squarer's window ended first at ff.** In the dal run at ff trip
  changed three times before branch 0 closed (sim and CI of commit f60f967, schematic). A rerun
  of its first 0.62 ms with more nodes saved showed the squarer's window
  ending at 0.4295 ms and the detector's hold at 0.4778 ms: the thick-oxide
  timer on vbph runs relatively faster at ff 70 C than the detector's
  thin-oxide one on vbp. Until its hold ends, vpk follows XIN's swing, so
  the comparator set trip at 0.4707 ms, cleared it at 0.4778 ms, as the
  detector released, and set it again at 0.5008 ms. Tried: the squarer's
  timer source as the detector's device (thin-oxide PMOS, 0.15 um wide, on
  vbp) at 1.5 times its length, into the same 1.35 pF, so that the ratio of
  the two windows would not depend on the corner. The clock bench at ss and
  0.7 V then stopped with "timestep too small" at 0.745 ms, naming vbp, so
  the change was reverted and the row stays open. The window's end has to
  follow the detector's hold by other means, for instance the detector's
  own hold line, which is a port change of a drawn cell.

Warm re-enable
--------------

- **Pins released with the crystal ringing.** The start window tied XIN to
  XOUT through the two preset switches and let them go at once, about 32 us
  after the bias came up. A crystal that still rang then drove its motional
  current into the pins' capacitance from that instant, which offsets their
  DC by up to i_m / (w C), one way or the other with the phase of the
  release. In design runs of the bias, core, squarer, detector and open banks
  without the controller (tt, schematic), a re-enable with 250 nA of
  motional current left XIN at 0.56 V and XOUT at 0.12 V, or XIN at 0.25 V
  and XOUT at 0.90 V, and the bounded Rf took milliseconds to bring them
  back. With half the current left over the power-down, the ``reenable``
  deck on this circuit read 225, 327, 621 and 642 kohm over its four
  re-enable phases (design runs with EN first raised at 0.13 ms, schematic);
  the deck as committed, with EN first raised at 5/fs, stopped with
  "timestep too small" at 1.64 ms, before the power-down, at all four
  phases. The oscillation did not die in these runs, as it did in the failing
  case that was reported: at 0.5 uA the deck reached READY at all four
  phases on the schematic and at two phases with the extracted core and
  detector, and a 16 ms run at 250 nA grew at 24 /s (schematic) and 15 /s
  (extracted core and detector).
  Fix: the preset switches' gate (pre_gate) is charged in the window and
  then discharged by two Rf tail units (about 0.9 nA at tt) into 0.6 pF of
  MIM, so it falls at 1.0, 1.6 and 2.6 V/ms at ss, tt and ff. The switches'
  resistance then grows by e in about 0.5, 0.8 and 1.1 crystal cycles at
  ff, tt and ss. A current sine into C in parallel with a resistance that
  grows by e every half cycle leaves about 3% of i_m / (w C) as a DC
  offset, and 0.1% at one cycle (a numerical check of that network alone),
  against up to 100% for a step. The
  middle node is lifted to VDD only once an inverter with a weak pull-up
  sees pre_gate below the NMOS threshold, and M_gate_hold then holds
  pre_gate at VSS. The release ends about 0.45, 0.6 and 0.85 ms after the
  bias comes up at ff, tt and ss.
  Results of the ``reenable`` bench (sim, tt, schematic): READY 5.26 and
  5.25 ms after the re-enable with 0.5 uA left, with 64 branches closed, at
  phases 0 and 2; 666 to 674 kohm over the four phases with half the
  current left. The pins reach 113 and 56 mV below VSS after the
  re-enable at 0.5 uA, against 185 to 215 mV before. The drawn core passes
  DRC and LVS, and rn_core reads 555.1, 457.4 and 653.0 kohm (extracted).
- **rn bench without an operating point.** With the new devices the rn
  bench's operating point failed at tt (gmin and source stepping, then the
  transient operating point). It also failed or converged as the order of
  the devices in the netlist changed, and it converged without the squarer,
  whose chain of stages all sit at their switching points at DC. With
  itl1=1000 and itl6=1000 (more Newton iterations, no change to the
  circuit) it converges and gives the figures of the earlier circuit at
  every corner (sim, schematic).
- **Benches started inside the release.** The trip bench read its
  zero-signal margin and began its search 0.35 ms after enable, and the
  model bench drove its describing-function sweeps from 10 cycles and read
  the enable transient at 12 cycles, all before the slower release ends.
  They now start at 1.2 ms, 40 cycles and 42 cycles. The trip bench then
  reads 0.4044 and 0.3732 at tt and ss, and its zero-signal margin is
  151.0 and 140.9 mV, against 164.9 and 8.2 mV read at 0.35 ms (sim,
  schematic).
- **Start-up ratio at tt.** Before enable, the model bench's transient
  leaves about 1.9 pA in the crystal. The old abrupt release cancelled most
  of it at 3.7 pF at that bench's release phase (0.24 pA left at 42
  cycles), so the static start began lower and took longer. With the
  kick-free release 1.53 pA is left, and startup_ratio reads 0.7095 at tt,
  0.6523 at ss and 0.8610 at ff, against 0.6937, 0.6456 and 0.8959 (model,
  sim, schematic). The old circuit with the new start points reads 0.6581
  at tt. So the figure at tt moves with pA-level starting currents and was
  met only through the phase of the old release. growth_error_pct reads
  +0.70, +0.30 and +5.03 %.
- **The squarer's preset released with XIN ringing.** The CI run of commit
  5262215 read dal_trip_to_sample at 3.36 us at ss, against at least 5 us.
  A rerun of the dal deck's first 0.74 ms at ss (schematic) showed CLK high
  for 59 us at the trip: M_short had preset in1 until the squarer's window
  ended, 0.5 ms after enable, and with the core's slow release XIN was by
  then swinging 0.24 V and still growing. Released at an arbitrary phase of
  that swing, C_in kept the difference, and in1 came out 0.12 V above vrep,
  which its bounded bias restores only over cycles. The same happened at
  every corner in design runs of the squarer alone on the dal run's XIN:
  a 41 us low phase at tt, a 15 us period at ff. Tried: a slow fall of
  M_short's gate, as in the core. In a design run at ss with a growing sine
  it left in1 119 mV below vrep and CLK missed a cycle, because the
  half-on switch rectifies out1's rail-to-rail swing; not kept.
  Fix: M_short's gate comes from a timer of its own, the window's current
  source into a sixth of its MIM, so in1 is let go about 0.1 ms after
  enable at ss, while the core still ties the pins and XIN swings by
  20 mV. On the dal run's XIN, CLK then toggles on every cycle after
  0.35 ms at tt and ss and 0.2 ms at ff (design runs of the squarer alone,
  schematic). The window, which also clears the comparator, is unchanged.
  The CI run of commit 2a84f91 reads dal_trip_to_sample at 16.78, 14.04
  and 9.00 us at tt, ss and ff (schematic).

Open failures
-------------

- **Whole-circuit transient stops at switching events.** At tt the ``dal``
  run trips at 0.38 ms and then stops with "timestep too small" at 1.23 ms,
  when the first branch closes. At ss it stops at 2.03 ms and at ff at 0.31 ms,
  when the squarer's start window ends. The error names the ESD diode on XIN,
  but a run with the diodes taken out stops as well, so the cause lies in the
  blocks: the start windows release through slow, long-channel inverters, and
  the detector releases its hold node from VDD with a kick into XIN. Gear,
  trapezoidal integration, tighter charge and current tolerances, KLU and
  other pivoting were tried at tt without success. A node shunt of 10 Gohm
  let the run pass but killed the oscillation, because it loads the crystal's
  motional nodes, so it is not used. The start windows need clean, fast
  edges, and the hold node a preset near its no-signal level.
- **Whole-circuit stop at the controller's first output event.** With the
  clock path clean, the ``dal`` run at tt (crystal pre-charged to 550 nA)
  trips at 0.26 ms and stops with "timestep too small" at 1.2708 ms, the
  CLK edge at which the controller closes branch 0. The same analog circuit
  with the 64 load lines driven by voltage sources ran through a branch 0
  closing at 1.27065, 1.27070, 1.27075 and 1.4 ms and on to 1.6 ms (design
  runs, 2 ns edges). With the controller's delay at 20 ns in place of 1 ns
  the stop moved to 1.27077 ms, and with 20 ns edges on the output bridges
  it stayed at 1.27075 ms. The stop therefore comes with the event that the
  co-simulated controller posts, not with the analog edge it causes.
  Trapezoidal integration stopped at 1.27073 ms. With reltol 1e-3 in place
  of 1e-4 the run went through the branch 0 closing and on to 1.8 ms
  (design run at tt), so the benches with the crystal now use 1e-3, which
  the ring-down test still holds within 2% of 2 Lm / ESR. The ``dal`` run
  at tt then trips at 0.248 ms, starts the ramp at 1.271 ms and stops with
  "timestep too small" at 2.796 ms with 25 branches closed (sim). With the
  squarer's input bias bounded both ways (commit f183ad5) the same run at
  tt reaches READY at 5.119 ms with 64 branches closed (sim, schematic), and so do ss
  and ff. Which event of the clamped squarer set off the stop at 2.796 ms
  was not traced.
- **Settled amplitude spreads 3x over the corners.** The trip bench settles at
  89 mV at tt, 141 mV at ss and about 48 mV at ff, where the comparator never
  trips. No fixed threshold can sit below 0.8 of the smallest amplitude and
  above 0.3 of the largest. The core's amplitude limit must be made to depend
  less on the corner before the threshold can be fixed.
- **Misses at the crossed corners.** ``make crossings`` at commit aefbfb3
  (doc/crossings.rst, schematic) found three, none mended yet, and one
  reading that is not a fault of the circuit:

  * At ff 1.08 V 70 C with the MIM and resistors at wcs the rn bench reads a
    positive real part of 407 kohm at the pins with the banks open, so it
    prints no figure. That is its AC reading at its own operating point,
    which is not the state of the enabled circuit (the model bench met a
    second DC solution with EN high too). An enabled transient at exactly
    that condition, with 10 nA of motional current, read |R_N| of 922.5 kohm
    with the banks open and 399.0 kohm with all 64 branches closed (design
    runs, schematic, before the core's slow release).
  * The clock bench stops with "timestep too small" at 1.0 ms at ss 1.32 V
    0 C with 0.7 V on XIN; the other three amplitudes there run clean.
  * The trip threshold reads 315.2 mV at ff 1.08 V 70 C, above the 300 mV
    ceiling; the ratio there is 0.6167.
  * load_final, a row at tt, reads 3.32 and 3.31 pF with the MIM at bcs and
    4.07 pF at wcs, because the banks and the fixed MIM follow the kit's MIM
    spread.

  The bias rows there were taken before the top level's 2 pF bias-line MIMs
  were added.
- **Comparisons read as redirection.** In the rest deck, ``let trips =
  v(xdut.trip) > 0.6`` wrote the vector to a file named 0.6 instead of
  comparing, because ngspice's command line takes ``>`` as output
  redirection. The post script then failed on non-integer counts. The deck
  uses ``gt``, which ngspice evaluates as a comparison.

Controller in the stock flow
----------------------------

- **No gate after the divider.** The clock tree builder stops on a generated
  clock defined on a divider register's own output, and dal_ctrl clocks its
  registers straight from the ``clk_half`` register. The flow therefore puts
  one buffer (``clock_half_buffer``) between that register and the clocks of
  the registers it drives, right after synthesis, and the SDC defines
  ``clk_half`` on the buffer's output. The divider's own feedback stays on the
  register's output. ``insert_buffer`` numbers the name that it is given, so
  the buffer is renamed to the name the SDC uses.
- **No clock tree behind the buffer.** In the first complete run the tree
  builder skipped ``clk_half`` with CTS-0105, because the net's driver was a
  buffer that a tool had inserted. All 81 registers then hung on one buffer,
  and the run still routed clean with positive slack. The buffer is now marked
  as part of the netlist, and the tree is built with 81 sinks.
- **Root fanout of 16.** With 100 um between buffers the root buffer drove
  all 16 leaf buffers of this small block, twice the Liberty fanout limit of
  8. At 40 um the H-tree is buffered and the final report shows no fanout,
  slew or capacitance violation.

Layout rule script
------------------

scripts/layout_rules.tcl reads a GDS in plain Tcl, flattens it and measures
LU.b and the wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f on Metal2 to
Metal5, TM2.bR) with the kit deck's layer derivations. ``make rules`` runs it
on the three drawn cells.

- **LU.b is read as worded.** The kit's deck grows the substrate ties by
  20 um and flags only an N+ area that the grown ties do not touch, so a long
  N+ strip with one end beside a tie passes there. Our script flags any part
  of N+ in the P-well that lies farther than 20 um (Euclidean) from every tie,
  and counts each N+ area once. The 1 nm ring that the deck cuts around
  digital substrate is left out.
- **Wide parts as in the deck.** A layer is sized down and up by half the
  width, so a line exactly as wide as the limit is not wide. A facing edge
  counts where the space is below the limit and the common run is above it.
  A facing edge behind a nearer shape is not shielded, so the count can be
  higher than the deck's, never lower.
- **Both lines wide.** The kit's deck, run by its own script on our test
  layouts, flags a narrow line beside a wide one but nothing where both lines
  are wide: two 12 um Metal2 plates 0.35 um apart, two 0.8 um Metal3 lines
  0.12 um apart (only M3.b) and two 6 um TopMetal2 lines 3 um apart. The
  rules' wording asks for one wide line, so our script flags these too. On
  the other test layouts the two agree on every rule, except for the long N+
  strip above.
- **Only Manhattan shapes.** A non-Manhattan edge, a round path end or a
  placement at an angle that is not a multiple of 90 degrees stops the script
  with an error, so a cell with such shapes cannot pass unmeasured.
- **Path ends of type 4.** The first run on the flow's routed dal_ctrl
  stopped on paths with explicit end extensions, which the router writes. They
  are read now.
- **Run time.** On that routed block (839 kB of GDS, 26,000 Metal1 shapes)
  the first version took 7 minutes, nearly all of it in pairing every wide
  edge with every edge of the layer and every N+ piece with every tie. With
  the edges sorted by position and the ties sorted into 20 um squares, the
  block takes 28 seconds and reads no violation of either rule.

Layout of the drawn core
------------------------

xo_pierce, xo_bias and xo_detector are placed in Magic by ``layout/CELL.tcl``
from the kit's own generators, with the shared drawing steps in
``layout/draw.tcl``. Each row of transistors sits on a substrate or well tie
strip. Every source, drain and gate contact drops on Metal3 to a Metal2 track
of its net in the channel under the row, and the channels are joined by
Metal3 risers at the right-hand end. The MIM plates step down from Metal5 and
TopMetal1 at the foot of each capacitor. In the bias the K = 8 device is split
into two halves on either side of the reference device, and the PMOS mirror
is split in the order dio, mir, mir, dio. In the detector the replica
follower is split on either side of the peak follower, each follower in a well
tied to its own source. The rppd resistor is a serpentine of 50 straight bars
of 43.4 um (2170 um in all), joined on Metal1 at alternate ends.

``signoff run signoff/komlet_core.toml`` ends in SIGNOFF PASS: zero DRC
errors, LVS match on all three cells, the contact fault caught by LVS. The
figures below come from that run on the core with its slow release of the
pins (design run before the commit that added it, extracted).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring (fF)
   * - xo_pierce
     - 15468
     - 592
   * - xo_bias
     - 15151
     - 1033
   * - xo_detector
     - 25147
     - 1438

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - rn_core.rn_3p7_kohm, extracted
     - 555.1
     - 457.4
     - 653.0
     - at least 300 kohm

The same bench on the schematics, with their estimated wire loads, gives
602.8 kohm at tt.

Failures met while drawing:

- **Generator vias on short gates.** With its gate via on, the kit's generator
  puts Metal1, Metal2 and Via1 too close to the source and drain contacts (M1.b,
  M2.b, V1.b at L = 0.13 um, M1.b at 0.5 um). Gates are now drawn without the
  generator's via, and led up on Metal1 to a via of their own above the device.
  Gates under 0.3 um are jogged left there, clear of the source drop.
- **Minimum metal area.** The generator's source and drain pads on 0.3 um
  fingers (0.063 um2) fail M1.d, which only the kit's maximal deck checks, and
  a bare via landing fails M2.d and M4.d. Pads and landings are stretched to
  the minimum area.
- **Dogbone gate contacts.** On 0.15 um fingers the generator's gate contact
  sits too close to the widened source and drain contacts (M1.b). Those
  devices are generated with the gate contact 0.34 um from the gate.
- **Gates shorted to VSS.** The first NMOS row's gate landings reached the
  lowest track of the channel above, so LVS found every NMOS gate on VSS. The
  rows are now 5 um further apart. Likewise a well tie's landing ran down to
  within 0.13 um of the first track (M2.b), and now runs up over the strip.
- **Estimated wire loads in LVS.** The schematic netlists carry the ideal
  capacitors Cw_*, which signoff refuses in LVS ("the schematic holds ideal
  elements, which can't be drawn"). The schematics are unchanged, and the LVS
  reference (build/lvs/CELL.spice) is the schematic netlist without its Cw_
  lines. Note that ``signoff sim --schematic`` on komlet_core then simulates
  the schematics without wire loads (605.5 kohm at tt).
- **rppd layers.** Magic writes rppd without EXTBlock, so
  ``scripts/add_extblock.py`` adds it over each resistor's poly with 0.2 um of
  margin, and the resistor is generated with ``bar 0`` to avoid CntB.h1. The
  bars are single devices in series, which LVS merges into the schematic's
  2170 um. The model adds 70 ohm at each bar end, so the 50 bars add 7 kohm,
  0.6% of the resistor.
- **Pin-to-pin coupling.** With XIN and XOUT on adjacent tracks the core's
  extraction held 44 fF between the pins, and rn_core read 554.6 kohm at tt.
  The tracks were reordered so that XOUT runs beside VSS and the timer lines,
  which gives 570.1 kohm.
- **Whole-circuit rn bench on the extracted cells (open).** In design runs
  with the three cells' layouts given to the rn bench of signoff/komlet.toml
  (not committed there), the operating point is not found at tt: gmin and
  source stepping fail, and the transient operating point stops with
  "timestep too small". At ss the bench gives 408.9 kohm at 3.7 pF, 995.1 kohm
  at 1.5 pF and a final load of 4.061 pF. At ff gmin and source stepping fail
  too, and the transient operating point leaves R_N positive, so no figure is
  printed. The extracted detector alone brings back the tt failure, while the
  extracted bias alone gives 482.6 and 502.3 kohm and the extracted core alone
  496.8 and 554.7 kohm at tt and ff (498.9 and 557.5 on the schematics). The
  schematic run also needs dynamic gmin stepping, so the bench's operating
  point is marginal. Dropping the extracted junction areas from the detector
  did not help.

- **Drawn detector's threshold at ss (open).** Held 32.768 kHz drives at ss
  (1.08 V, 0 C, wcs) with the banks open, xo_pierce and xo_detector
  extracted and each level held 4 ms read vpk minus vth of +41.9, +26.2 and
  +2.7 mV at 324, 451 and 551 mV of XIN, and trip came only at 660 mV. The
  settled 1.5 pF amplitude is 685 mV at ss and 583 mV at ff, so that trip is
  0.81 of its own corner's amplitude and 0.95 of the smallest, and the
  drawn detector fails the threshold row at ss; the schematic trips from
  349 mV (design runs before the core's slow release). The shift was traced
  to the drawn tail net of the detector's level follower (the common source
  of the pair that feeds xlp), which carries about 173 fF: 87.5 fF to vth,
  47.8 fF to xlp, 29.8 fF to ota_d and 8 fF to VSS, against a tail current of
  a few nA. With 300 mV of swing at ss, xlp settles at 0.317 V against
  0.446 V on the schematic, and vth drops with it. The same capacitors added
  to the schematic reproduce the shift, and the extracted cell without its
  wiring capacitors does not.

Real-number model
-----------------

The model (``model/komlet_model.sv``) advances the crystal's motional-current
amplitude A once a cycle by dA/dt = A (|R_N(C_L, A)| - ESR) / (2 Lm), with
Lm = 9.44 kH and ESR = 60 kohm. |R_N| is read from a table of five loads
(0, 16, 32, 48 and 64 branches closed) against motional current, linear in
ln(A) along a load and linear in the closed count between loads. The load
code comes from the real ``rtl/dal_ctrl.sv``, clocked by the model's own
32.768 kHz CLK, and trip rises on a falling CLK edge once the detector's
margin (vth - vpk) read from the same table is positive. While EN is low the
crystal rings down on its ESR alone, so a short power-down gives a warm
restart.

The ``model`` bench makes the table at its corner from transistors and then
runs the model in Icarus twice, with the dynamic load and with all 64
branches closed from enable:

- Describing-function sweeps of xo_bias, xo_pierce, xo_detector, the bank
  and the board, with the crystal's C0 across the pins and a sinusoidal
  motional current drive. The drive steps up from 20 nA by 2.0 while |R_N|
  is above half its small-signal value and by 1.25 after that, and the sweep
  ends at the first point below the ESR.
- The enable transient with the crystal at rest, at 1.5 pF and at 3.7 pF.
  The motional current that it leaves 42 cycles after enable, once the
  core has released the pins, starts the model. At 1.5 pF the same run goes on for 100 cycles and gives the
  transistors' growth rate.
- startup_ratio is the time from enable to 98% of the final amplitude with
  the dynamic load over the same with the static load. growth_error_pct
  compares the model's growth over its first 100 cycles with the
  transistors'.

Failures met while building it:

- **Second operating point with EN high.** Started at its operating point
  with EN high, the core settled at XIN = 1.43 V and XOUT = 0.014 V (tt),
  a DC solution that the start window keeps the real circuit out of. A node
  set did not move it. Every run of the bench now starts disabled, and the
  sweep checks the pin levels at its first point.
- **Offset from the drive step.** A sine drive switched on at a zero crossing
  leaves an offset of the drive amplitude times the pins' reactance (27 mV
  of XOUT at 10 nA), which then settles through the slow Rf for tens of
  cycles and biased the small-signal |R_N| by 10%. The drive is a cosine and
  steps only at cycle starts, where the pins' voltage does not jump.
- **Continuous ramps read low.** A drive amplitude that grows by e every 23
  cycles read |R_N| 3 to 4% low even at small signal, because the pins then
  see a complex frequency. The sweep holds each amplitude for its settling
  and measured cycles instead.
- **Partial windows.** The in-phase part over one cycle took only the
  samples inside the window, and with a time point missing at one end the
  amplitude read 4% off. The ends are now interpolated onto the window.
- **The enable step leaves a few pA.** Both pins start together, so the
  crystal sees almost no step: 1.8 pA of motional current at 1.5 pF and
  0.49 pA at 3.7 pF (tt). The crystal runs use abstol = 1e-16, and the
  envelope is the fundamental of each cycle, because the peak picks up the
  drift of the pins' DC level at this amplitude.
- **Operating point of the disabled circuit at ss.** With every block off,
  gmin and source stepping failed at ss and ngspice took its transient
  operating point. The bench accepts that, because nothing in the disabled
  circuit can be left undecided.
- **Supply ramp in Icarus.** A reset input that starts at 0 gives no edge at
  time zero, so the flops stayed unknown. The logic bench holds the supply-
  ramp controller's reset input unknown until the supply is up (20 us), as
  the silicon would, and its negative edge then clears the flops.

Start-up ratio
--------------

The figures below are model figures from the ``model`` bench on the
schematic cells as they stand: at tt and ff from design runs of commit
f5fd13a (``signoff sim``), which gave the same ratios as the CI run of
commit 7b1eee8, and at ss from that CI run, whose log keeps only the ratio
and the growth error.

======  ===========  ==========  =============  =====================  ================
Corner  Dynamic, ms  Static, ms  startup_ratio  Growth, model / MOS    growth_error_pct
======  ===========  ==========  =============  =====================  ================
tt      607.83       785.00      0.7743         48.22 / 47.87 per s    +0.73
ss                               0.6689                                +0.02
ff      574.80       614.55      0.9353         41.85 / 41.66 per s    +0.45
======  ===========  ==========  =============  =====================  ================

The times run from enable to 98% of the final amplitude.

Failures met on this row:

- **Attempt 1: the circuit as it stood.** No cell was changed for the row.
  The model bench on the schematic cells of that time read:

  ======  ===========  ==========  =============  =====================  ================
  Corner  Dynamic, ms  Static, ms  startup_ratio  Growth, model / MOS    growth_error_pct
  ======  ===========  ==========  =============  =====================  ================
  tt      659.2        941.0       0.7006         46.30 / 47.50 per s    -2.53
  ss      836.5        1293.8      0.6466         47.79 / 49.09 per s    -2.65
  ff      603.2        655.3       0.9206         39.93 / 38.35 per s    +4.13
  ======  ===========  ==========  =============  =====================  ================

  The row was missed at tt by 0.0006 and at ff by 0.22, and met at ss. The
  amplitude limit is soft: at 3.7 pF and tt, |R_N| fell from 491 kohm at
  0.16 uA to the ESR at 1.20 uA, so both starts spent hundreds of
  milliseconds on the last part of the growth, which the light load does not
  shorten. The trip came at about 0.35 uA at tt, 0.48 of the settled 1.5 pF
  current (0.736 uA). At ff the light load gained nothing: the small-signal
  |R_N| was 814 kohm at 1.5 pF against 1008 kohm with 16 branches closed,
  and |R_N| fell from about 0.04 uA on. A first tt run with finer drive
  steps (1.6 and 1.15) gave 0.7115, so the sweep's step size moves the tt
  figure by about 0.01. The ``rn`` bench then read 1129.8 kohm at 1.5 pF at
  ff while its deck carried a 1 Tohm node shunt, and 797.7 kohm without it,
  in line with the 784 kohm that the growth of the transistor transient
  gave, so the shunt made the difference.
- **Attempt 2: a VSS pin between the crystal pins.** The board model had
  0.05 pF between the pins and 0.35 pF from each pin to ground, in place of
  0.2 pF and 0.3 pF, because the mutual capacitance is multiplied by the
  core's gain at the pins and weighs most at the light load. The ratio read
  0.6644 at tt and 0.8591 at ff (model bench, ``signoff sim``, schematic);
  the ``rn`` bench gave rn_3p7 of 529.0, 448.1 and 588.5 kohm, rn_1p5 of
  1176.2, 1179.7 and 1394.7 kohm at tt, ss and ff and cl_final of 3.658 pF
  at tt. It was reverted after CI: the trip bench at ss found trip still set
  when its slow ramp began (the detector's zero-signal margin read 8.27 mV
  at ss after the start window), so threshold_floor read 0 at ss.
- **Refit of the bank unit.** The unit's refit to 6.37 um for the load at the
  settled amplitude (load banks, above) made the closed bank lighter, and the
  static start faster: the ratio rose to 0.7743 at tt, 0.6689 at ss and
  0.9353 at ff, so the row missed at tt again. The light load kept |R_N| at
  only 1.6 times that with all branches closed at tt (961.2 against 599.6
  kohm) and 1.2 times at ff (837.4 against 705.2).
- **Attempt 3: the gain device at twice the reference's current density.**
  The gain device was two reference units (0.3 by 15 um fingers) at the
  reference's current density, with gm of 1.99, 2.21 and 2.39 uS at ss, tt
  and ff, at or above the 1.5 pF optimum. Above it, |R_N| at 1.5 pF gains
  nothing from gm while |R_N| at 3.7 pF keeps rising, and XOUT swings
  sqrt(1 + (gm / (w C2))^2) times XIN, 4.2 times at 1.5 pF and tt, so the
  light load's drain reaches the rails first and its |R_N| compresses from
  about 0.08 uA of motional current (0.04 uA at ff). The attempt kept the
  220 nA and made the device one reference width, 0.3 by 18 um: gm 1.39,
  1.52 and 1.62 uS at ss, tt and ff, XIN's bias level 0.47 V at tt
  against 0.36 V (operating points, schematic). The load at the settled
  amplitude fell to 3.5064 pF at tt, so the unit was refitted to 6.72 um
  (3.7161 pF; rn bench, design runs). Model bench on the schematic cells
  (``signoff sim``, design runs):

  ==================================  ===========  ===========  ===========
  Gain device, unit                   tt           ss           ff
  ==================================  ===========  ===========  ===========
  0.3 by 15 um, one finger; 6.37 um   0.6187                    0.7355
  0.6 by 22 um, two fingers; 6.37 um  0.6844                    0.8056
  0.3 by 18 um, one finger; 6.37 um   0.5786       0.5211       0.6918
  0.3 by 18 um, one finger; 6.72 um   0.5443                    0.6567
  ==================================  ===========  ===========  ===========

  rn_3p7 read 314.8 kohm at ss (small-signal, schematic). Left out: the
  whole circuit at ff (dal bench, 6.37 um unit) set trip at 0.429 ms and
  cleared it twice before branch 0 closed, so trip_edges read 5 against
  exactly 1, and XIN's DC shift over the ramp grew from -222.4 to -299.0
  mV at ss. With XIN's bias 0.1 V higher, xlp started from vbn 0.1 V below
  XIN's bias, and the detector's margin (vth - vpk) read -70 to +53 mV
  from 0.40 to 0.50 ms while the pre-charged crystal swung XIN from -0.01
  to 1.02 V (design run of the first 0.75 ms at ff). In the same window,
  presetting xlp to a diode-tied copy of the gain device in the start window
  set xlp at XIN's level, but after the window xlp fell from 0.456 to
  0.297 V while XIN's mean stayed near 0.49 V, and trip still changed three
  times. Where xlp goes after the
  window at this swing, perhaps through the follower's tail running out of
  headroom near the top of XIN, is not traced.
- **Attempt 4, under way: 1.5 reference units at the reference's density,
  and the squarer's window timer as a copy of the detector's.**
  The gain device 0.45 by 15 um and its source 1.5 PMOS units (1.5 by 8
  um, 165 nA), so that it runs at the reference's current density and XIN's
  bias stays at vbn (0.365, 0.393 and 0.346 V at tt, ss and ff), with gm of
  1.47, 1.62 and 1.73 uS at ss, tt and ff (operating points, schematic), and
  the unit at 6.61 um. Design runs on the schematic cells (``signoff sim``):
  startup_ratio 0.6413 at tt and 0.7197 at ff (model bench); small-signal
  rn_3p7 423.2, 343.2 and 503.2 kohm and rn_1p5 920.5, 890.9 and 867.0 kohm
  at tt, ss and ff. Not kept yet: the rn bench at tt gave no load, because
  its held drives of 1.0, 1.1 and 1.2 uA read Re Z of -52.9 to -25.9 kohm
  (loads 3.794 to 3.999 pF), so the settled point now lies below 1.0 uA;
  and the whole circuit at ff (dal bench) changed trip 3 times before branch
  0 closed. So the trip chatter at ff does not come from XIN's bias level
  alone. In the same run bottom_open_mv read 1525.7 (1591 before) and XIN's
  DC shift over the ramp -129.5 mV (-93.2 before).
  A 0.75 ms window of the dal deck at ff on this circuit, with the
  detector's nodes saved (design run, schematic), traced the chatter: trip
  rose at 0.4388 ms, fell at 0.4552 ms and rose again at 0.4697 ms, while
  the detector's start hold (node hold) was still falling, from 1.07 V at
  the first edge to 0.3 V about 0.49 ms. Over those cycles vpk - vth swings
  by 120 to 150 mV within each cycle and crosses zero (-116 to +8 mV in the
  cycle from 0.427 ms, -96 to +29 mV in the next), so the comparator's
  strobes fall on both sides of it. From 0.49 ms, with the hold near 0.2 V,
  the whole cycle lies below zero and trip stays high. The trip at ff thus
  comes inside the detector's own start window, which the squarer's window
  that clears the comparator no longer covers there (design review, row
  18). The committed circuit changes trip once at ff (CI of commit
  7b1eee8); what in the lower gm tips it over is not traced. A blanking of
  the comparator until the detector's hold has ended would remove the case,
  and it is not built. A first try, the squarer's window timer source
  (M_dly_src) as an sg13_lv device of 0.15 by 160 um on the same gate line,
  ended the window at 0.208 ms at ff (design run, 1.2 ms window), far
  earlier than before, and trip changed five times: that line is set for
  the thick-oxide devices, so a thin-oxide timer that tracks the
  detector's needs the detector's own bias. With the same device on vbp
  (the detector's timer source is 0.15 by 80 um there), in 1.2 ms windows
  of the dal deck with the netlist edited (design runs, schematic), the
  window ended at 0.5997, 0.997 and after 1.2 ms at ff, tt and ss, against
  the detector's hold below 0.3 V at 0.4889, 0.4781 and 0.7616 ms, and
  trip rose once at ff (0.6004 ms) and at tt (1.0155 ms). The window so
  ends after the hold at ff, but it is 1.3 times the hold's time from
  enable at ff and 2.6 times at tt, and too long at ss for the trip bench's
  1.2 ms start window; the squarer's release inverter (thick-oxide) and its
  second timer still differ from the detector's, so the two timers do not
  track yet.
  With the squarer's timer made a copy of the detector's in the same way
  (source 0.15 by 104 um on vbp, clear and release inverter sg13_lv of the
  detector's sizes, the same C_dly), the window ended at 0.7996, 0.5786
  and 0.9415 ms at ff, tt and ss, after the hold in each (1.9, 1.3 and 1.3
  times its time from enable), and trip rose once in each window, at
  0.8057, 0.7043 and 0.954 ms (design runs, 1.2 ms windows of the dal
  deck, netlist edited, schematic).
  The attempt then went into the schematics: xo_pierce with the gain device
  0.45 by 15 um and its source 1.5 by 8 um, each one finger; xo_squarer
  with the timer copy above, which takes four of its thick-oxide devices
  out; the unit at 6.55 um; and the rn bench's held drives at 0.8, 0.9 and
  1.0 uA, which span the settled point at every corner (0.960, 0.915 and
  0.938 uA at tt, ss and ff). Design runs of these schematics (``signoff
  sim``, one corner a run): cl_final 3.7193 pF at tt (rn); startup_ratio
  0.6464 at tt (736.4 against 1139.2 ms) and 0.7266 at ff (585.8 against
  806.3 ms; model). At ss the model bench stopped, because the static
  start had not settled within its 2 s of model time (0.9148 uA at 1.80 s
  against 0.9183 uA at 2.0 s); with the same table run for 3 s the ratio
  read 0.6270 (982.2 against 1566.5 ms), so commit 5ee26e2 ran the bench
  for 3 s; the reverted bench runs 2 s again. The
  dal bench changed trip once at tt, ss and ff; bottom_open_mv read
  1354.0, 1503.3 and 1525.3 (1416, 1495 and 1591 before) and XIN's DC
  shift over the ramp -176.9, -234.5 and -127.0 mV (-150.6, -223.3 and
  -92.4 before), which is the rf_boost item of the pending list, printed
  with no limit. The trip bench at tt read a threshold of 226.64 mV
  (0.4566 of 496.37 mV) with one edge on the ramp. The drawn core with the
  new table passed DRC and LVS and read rn_3p7_core 354.6 kohm at ss, its
  lowest (``signoff run signoff/komlet_core.toml``, extracted). The row is
  met at tt and ss and still missed at ff, by 0.027.
  The rest bench at ff then read one false trip in its warm case, with no
  branch closed. A rerun with the comparator's nodes saved showed the
  flip-flop's slave latch go to its other state within one 11.5 ns step at
  1.2288 ms, with CLK high, both clock phases steady and its input
  unchanged, and come back 130 ns later, 150 ns before a falling CLK edge:
  the spontaneous flip of the static flip-flop again (convergence of the
  clock path, above). The committed circuit read no trip in the same case.
  With the six flip-flop nodes at about 100 fF (MIM 8.2 by 8.2 um) the
  warm case at ff read no trip, but the cold case at tt stopped with
  "timestep too small" at 0.8088 ms, blamed on an ESD diode of XIN, at a
  time when none of 21 saved nodes of the clock path moved; with the
  committed 20 fF the same cold case ran through. With 100 fF on the slave
  alone, and with about 40 fF on all six (5.2 by 5.2 um), both cases ran
  through with no trip (design runs, the decks of the rest bench with the
  cell netlist edited). These stops and flips come from where the
  solver's steps fall, so a change elsewhere in the circuit can bring them
  back.
  Commit 5ee26e2 carried the attempt with the flip-flop's nodes at about
  40 fF, after the rest bench (every corner) and the clock bench (every
  corner and amplitude) met their rows in design runs. Its CI run
  (clean clone, empty HOME) was stopped after the dal, rn and trip benches,
  because dal_trip_edges read 3 at tt, against exactly 1 (1 at ss and
  ff), and the commit was reverted. The trip bench had met its rows at tt,
  ss and ff (thresholds 226.64, 206.57 and 284.08 mV). A 0.76 ms window
  of the same dal deck with the comparator's nodes saved (design run,
  schematic) showed the squarer's window ending cleanly at 0.579 ms, and
  then, while vpk - vth rippled across zero within each cycle (-7.0 mV at
  0.70 ms, +6.5 mV at 0.72 ms), the comparator's decision d changed at
  0.70457, 0.71512 and 0.72988 ms. The slave latch's node s1 changed at
  0.70444 and 0.72982 ms, with
  CLK high and the slave closed, 130 and 60 ns before d's edges at
  0.70457 and 0.72988 ms, and trip followed it; the third edge, at the
  falling CLK edge of 0.73837 ms, is the flip-flop's own. So the slave
  flipped at the time points where d slewed, as in the flips above. The
  design run of the whole circuit at tt with 20 fF had read trip_edges 1.
  The flip-flop thus misses one row with 20 fF (the rest bench's warm case
  at ff) and another with 40 fF (dal at tt), and these flips are not yet
  removed by any capacitance tried. A flip-flop whose held state no solver
  step can move, or a decision stage that does not slew inside a cycle,
  is the next thing to try.
  A first such flip-flop, on cell netlists edited in copies of the run
  folders (design runs, schematic): the stages that close each latch's
  loop, the master's NAND with run (M_m2p, M_m2n, M_m2pb and M_m2nb) and
  the slave's feedback inverter (M_s2p and M_s2n), 8 um long in place of
  0.13 um, so that each latch holds through a weak keeper, which the
  transmission gate overrides when it opens. With the nodes at 20 fF and
  at 40 fF, the 0.76 ms window of the dal deck at tt changed trip once,
  at the falling CLK edge of 0.70756 ms, while d still changed three
  times, and the rest bench's warm case at ff read no trip. With the
  circuit of commit 5ee26e2 and this flip-flop at 20 fF (worktree,
  ``signoff sim``, schematic), the rest bench met its rows at tt, ss and
  ff; the dal bench changed trip once at tt, ss and ff (at 0.7076, 0.9542
  and 0.8059 ms) and met every row but the listed dal_bottom_open (1354.0,
  1503.3 and 1525.3 mV), with XIN's DC shift -176.8, -234.5 and -127.0 mV;
  the trip bench met its rows at tt, ss and ff (thresholds 226.64, 206.57
  and 284.02 mV, ratios 0.4566, 0.3994 and 0.5141, one trip edge on each
  ramp); and the clock bench gave 33 CLK edges in all 12 cases, with
  trip_edges 0 in the six below the threshold and 1 in the six above. The
  model bench at ss, which no comparator enters, read startup_ratio 0.6270
  (982.18 against 1566.50 ms) and growth_error_pct +0.99 in its 3 s of
  model time. The re-enable case with half the current left, at phase 0
  and tt, stopped with "timestep too small" at 5.425 ms, 2.4 ms after the
  re-enable (ngspice recorded no cause), so it gave no figure; the case
  with the current kept (phase 0, tt) read READY 4.990 ms after the
  re-enable with 64 branches closed. The trip
  bench's mismatch samples were not run on it. The stop is not traced yet,
  and the weak-keeper flip-flop stays out of the cells until it is and a
  CI run passes.
