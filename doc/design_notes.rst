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
