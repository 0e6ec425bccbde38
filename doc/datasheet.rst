KOMLET datasheet
================

KOMLET is a 32.768 kHz Pierce crystal oscillator hard IP on IHP SG13G2 for the
real-time clock of a wearable patch that is power-cycled often. It starts the
crystal on a light 1.5 pF load, where the core's negative resistance is about
ten times the crystal's ESR. Once a peak detector sees the amplitude pass a
fixed threshold, a small controller closes one of 64 bank branches on each
pin per divided clock cycle, until the crystal sees its rated 3.7 pF. Both
starts were compared on the real-number model, which grows the envelope
from |R_N| tables of the transistor circuit.

Every figure below names its run and says whether it comes from the
schematic, the extracted layout or the model. The whole circuit reaches
READY in ngspice with the kit's model at tt, ss and ff. What is not met yet
is listed under "Not yet met".

Block diagram
-------------

::

    EN ---> xo_bias ---> vbp, vbn, en_i to every analog block, bias_ok to dal_ctrl

    XIN --+-- xo_pierce gate ---- Rf (bounded pseudo-resistor) ---- xo_pierce drain --+-- XOUT
          |                                                                           |
          +-- bank, 64 units <--- load_n[63:0] ---+---> bank, 64 units ---------------+
          |                                       |
          +-- xo_squarer ---> CLK ----------------|--------------------------------------> CLK
          |                    |                  |
          |                    v                  |
          +-- xo_detector --> vpk, vth --> xo_comparator --> trip --> dal_ctrl --+--> load_n[63:0]
                                           (sampled on CLK's falling edge)       +--> READY

The squarer's start window also clears the comparator's flip-flop, so trip
stays low until the first CLK edge after the window.

xo_bias, xo_pierce and xo_detector are drawn in Magic. The banks, the squarer,
the comparator and the controller are schematic or RTL. Every MOS is sg13_lv.
Its gate current loads the high-impedance nodes, so the squarer's switches
that pull its bias nodes and stage outputs while disabled are 40 um long and
the comparator's gates on its gain-stage nodes are minimum-width. The nodes
that a CLK edge drives hard (the squarer's buffer inputs, the comparator's
local clock, its flip-flop and trip) carry about 20 fF of MIM, with 1 to
2 um long drivers, and each latch of the flip-flop holds through an 8 um
long keeper, so that ngspice can follow their edges with the kit's model.
The squarer's input is biased from a replica of its first stage through a
PMOS and an NMOS in series, each bounding the current of one direction, so
that the input stays centred on the replica's level at any swing. Its preset
ends on a short timer of its own, about 0.1 ms after enable at ss, while the
core still ties the pins, so a crystal that rings at enable leaves the input
centred.

Ports
-----

========= ========= ===============================================================
Port      Direction Description
========= ========= ===============================================================
VDD, VSS  supply    1.2 V nominal
EN        input     enable, active high; low powers every block down, resets the
                    controller and clamps both pins to VSS
XIN, XOUT analog    crystal pins (core gate and drain)
CLK       output    32.768 kHz rail-to-rail clock
READY     output    high once all 64 branches of both banks are closed
========= ========= ===============================================================

Operating conditions
--------------------

============================ ======================================
Supply                        1.08 to 1.32 V
Temperature                   0 to 70 C
Crystal                       32.768 kHz, ESR up to 60 kohm, motional
                              capacitance 2.5 fF, shunt 1.0 pF,
                              rated load 3.7 pF
Board, each pin               0.3 pF of package and board, the kit's
                              ESD diode pair
Board, between the pins       0.2 pF
============================ ======================================

A VSS pin between XIN and XOUT, which cuts the pins' mutual capacitance to
about 0.05 pF, was tried for the start-up ratio but is not required: with it
the detector's trip misbehaved at ss.

The signed-off corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, resistors, MIM
and HBT at their worst case) and ff (1.32 V, 70 C, best case).

Electrical characteristics
--------------------------

From the CI run of ``signoff run signoff/komlet.toml`` and ``signoff run
signoff/komlet_core.toml`` on commit 44affce (clean clone).

=================================== ============ ============ ============ ===================== ===========================
Parameter                           tt           ss           ff           Limit                 Source
=================================== ============ ============ ============ ===================== ===========================
|R_N| at 3.7 pF, kohm               595.6        484.7        706.0        at least 300          schematic
|R_N| at 3.7 pF, MIM banks, kohm    598.2        495.8        698.1        at least 300          extracted
|R_N| at 1.5 pF, kohm               959.0        978.6        843.3        at least 600          schematic
Load with 64 branches closed, pF    3.7548       3.9215       3.4357       3.626 to 3.774 (tt)   schematic
XIN at the settling drive, mV       552.9        546.6        521.2        at least 375          schematic
Trip amplitude, mV                  223.7        204.1        275.5        at most 300           schematic
Trip over XIN at settling drive     0.4045       0.3734       0.5285       0.3 to 0.8            schematic
Bias start-up, us                   299.1        368.6        180.5        at most 500           schematic
READY after enable, ms              5.274        5.307        5.148                              schematic
Settled supply current, uA          0.605        0.352        0.953        at most 1.5 (tt)      schematic
Bias-line ripple over the ramp, mV  1.045        1.695        1.526        at most 2             schematic
Start-up ratio                      0.7743       0.6689       0.9353       at most 0.7           model
Model growth error, %               +0.73        +0.02        +0.45        within 15             model
=================================== ============ ============ ============ ===================== ===========================

The README names the run of each figure. In the extracted |R_N| row the
drawn cells are extracted and the banks are kit MIM capacitors. With the
real banks and all three drawn cells extracted, the rn bench gave 483.2,
396.9 and 570.0 kohm (design runs, extracted). The XIN amplitude at the
settling drive (1.5 pF) is what the trip bench's search for |R_N| = ESR
reads 2 cycles after each drive step, before the pins' DC has settled
through the slow Rf, so it lies below the steady-state amplitude. Drives
held until the DC settles gave about 25% more at ss and 12% more at ff
(design runs, schematic). The trip ratio is taken against the same
reading.

The load with 64 branches closed is the one at the oscillation's settled
amplitude, which sets the frequency: the rn bench holds a sinusoidal
motional current at 1.0, 1.1 and 1.2 uA until the pins' DC levels have
settled, and interpolates the load to the drive at which Re Z equals -60
kohm, the crystal's ESR. There XIN swings 620.7, 564.8 and 645.0 mV at tt,
ss and ff (same CI run, schematic; the MIM at its worst and best case at ss
and ff). An AC analysis at the bias point reads 3.2677, 3.6204 and 2.8589
pF, because there the core's full gm shifts the reactance that the crystal
sees. At ss the holds still move by up to 2.4 fF in their last 0.25 ms, so
the ss figure may read low by an estimated 0.01 to 0.02 pF.

Start-up
--------

The model integrates the motional-current envelope from enable, once with
the dynamic load and once with a static 3.7 pF load. The curves below are
from the ``model`` bench at tt in the CI run of commit edc659b.

.. image:: model_envelope.png

|R_N| at the lowest drive of the model's tables at tt, against the number of
branches closed, on the schematic, from the same CI run:

.. image:: rn_load.png

Supply current
--------------

The settled current after READY, from the whole-circuit run with the
crystal pre-charged to the 1.5 pF amplitude, is 0.689, 0.401 and 1.198 uA at
tt, ss and ff (the dal bench in the CI run of commit 44affce, schematic). xo_bias and xo_pierce together draw 468 nA at tt in a design run
of the schematic, before the core's slow release and the squarer's preset
timer.

XIN and CLK over the load ramp at tt, from the CI run of commit 44affce
(schematic):

.. image:: dal_ramp.png

Warm restart
------------

EN low powers every block down, clamps both pins to VSS and resets the
controller, which opens every branch. When EN rises, the core's preset
switches tie XIN to XOUT, so both settle at the core's own bias level, and
then open slowly: their gate falls at 1.0 to 2.6 V/ms, and their resistance
grows by e in 0.5 to 1.1 crystal cycles. A crystal that still rings when EN
rises therefore leaves the pins' DC where the preset put it, whatever the
phase of its current. The release ends about 0.6 ms after the bias is up at
tt (0.45 ms at ff, 0.85 ms at ss). The squarer lets its input go earlier, about
0.1 ms after enable at ss, while the pins are still tied, so its input
stays centred as XIN's swing grows and CLK follows every cycle. The controller then blanks the trip for
16 divided cycles before it samples it.

The ``reenable`` bench starts the whole circuit with the crystal pre-charged
to 0.5 uA, drops EN for 0.4 ms in the middle of the ramp (2.6 ms after the
first enable), and raises it again at points a quarter crystal cycle apart.
In one set of cases the crystal keeps its current over the power-down; in
the other it loses half, as over a long power-down. Figures at tt (CI run
of commit 44affce, schematic):

=========================================== ===================== ================
Case                                        Figure                Limit
=========================================== ===================== ================
0.5 uA left, phases 0 and 2                 READY 5.11 and 5.06   READY, 64
                                            ms after the          branches
                                            re-enable, 64
                                            branches
Half the current left, four phases          |R_N| seen by the     at least 300
                                            crystal 667 to 671    kohm
                                            kohm
Pins beyond the rails after the re-enable,  116 and 52 mV
0.5 uA left
=========================================== ===================== ================

The rest bench checks, at tt, ss and ff, that the controller neither trips
nor closes a branch from rest, after a supply ramp with EN tied high, and on
a warm restart with about 15 mV on XIN, and that CLK runs on the warm
restart (26, 26 and 27 edges from 1.2 to 2 ms at tt, ss and ff, CI run of commit 44affce,
schematic). The restart from about the settled 3.7 pF motional current
(1 uA, about 1 V peak on XIN at enable) is the ``make restart`` target; its
results are in the README.

Drawn cells
-----------

.. image:: xo_pierce.png
.. image:: xo_bias.png
.. image:: xo_detector.png

Not yet met
-----------

The list in ``signoff/pending`` is the authority. In short:

- The open bottom plates of the banks reach 1.42, 1.50 and 1.59 V at tt, ss
  and ff in the cycle before they close, against 20 mV; Rf lowered during the ramp is
  not built.
- The start-up ratio misses 0.7 at tt and ff on the model.
- Over a sweep of 16 amplitudes at each corner the clock bench stopped once
  in 48 runs (ss, 0.15 V), with "timestep too small" at a squarer edge
  (design runs, schematic); its own four amplitudes run clean.
- The whole-circuit configuration still simulates the schematic of the drawn
  cells. The drawn detector trips at 341.7 mV at tt, above the 300 mV
  ceiling, and fails the threshold row at ss: its trip comes above 0.8 of
  the settled 1.5 pF amplitude.
- At the crossed corners (``make crossings``) the clock bench stops at ss
  1.32 V 0 C and 0.7 V, and the trip threshold reads 315 mV at ff 1.08 V
  70 C.
