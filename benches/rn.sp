KOMLET negative resistance and load capacitance at the crystal pins
.include $ROOT/benches/crystal.spice
.include $ROOT/spice/bank.spice

.param closed=0

* SUPPLY AND ENABLE
Vsupply VDD 0 {vdd}
Ven EN 0 {vdd}
Vload load 0 {vdd*(1-closed)}

* OSCILLATOR BLOCKS
Xbias VDD 0 EN vbp vbn en_i bias_ok xo_bias
Xcore VDD 0 XIN XOUT vbp en_i xo_pierce
Xsquarer VDD 0 XIN vbp vbn en_i CLK window xo_squarer
Xdetector VDD 0 XIN vbp vbn en_i vpk vth xo_detector

* LOAD BANK, ALL BRANCHES DRIVEN TOGETHER
Xbank VDD 0 XIN XOUT
+ load load load load load load load load load load load load load load load load
+ load load load load load load load load load load load load load load load load
+ load load load load load load load load load load load load load load load load
+ load load load load load load load load load load load load load load load load
+ bank

* BOARD AND CRYSTAL SHUNT
* Only C0 of the crystal is placed, so Z below is what the motional arm sees.
Xboard XIN XOUT VDD 0 board
Cshunt XIN XOUT 1p

* SMALL-SIGNAL TEST CURRENT INTO XIN, OUT OF XOUT
Itest XOUT XIN dc 0 ac 1

* HELD DESCRIBING-FUNCTION DRIVE
* A sinusoidal motional current into XIN, out of XOUT, stands for the
* crystal's arm at each drive level (uA peak on node amp). It ramps up over
* 1 ms to the first level and then holds three levels around the settled
* point, 3 ms the first and 2.5 ms the others, so that the pins' DC levels
* have settled through Rf and the reading is that of the running oscillator.
.param drive1=1.0 drive2=1.1 drive3=1.2
Vamp amp 0 dc 0 pwl(0 0 1m {drive1} 4m {drive1} 4.1m {drive2} 6.5m {drive2} 6.6m {drive3} 9m {drive3})
Bdrive XOUT XIN I = 1e-6 * v(amp) * cos(6.283185307179586 * 32768 * time)

* rshunt puts 1e15 ohm from every node to ground, 1 fA a volt, far below the
* leakage of an off switch. Without it KLU, which signoff/komlet.toml gives
* every deck, finds the matrix singular at an open unit's floating bottom
* plate and no operating point.
.option method=gear reltol=1e-4 itl1=1000 itl6=1000 rshunt=1e15
.save v(XIN) v(XOUT) v(amp)

.control
set num_threads=1
let w = 2*pi*32768
let period = 1/32768
let rn_open = 0
let rn_closed = 0
let cl_open = 0
let cl_closed = 0

* ALL BRANCHES OPEN, SMALL SIGNAL
op
ac lin 1 32768 32768
let z = v(XIN) - v(XOUT)
let rn_open = -real(z)
let zload = 1/(1/z - j(w*1e-12))
let cl_open = -1/(w*imag(zload))

* ALL BRANCHES CLOSED, SMALL SIGNAL
alterparam closed=1
reset
op
ac lin 1 32768 32768
let z = v(XIN) - v(XOUT)
let rn_closed = -real(z)
let zload = 1/(1/z - j(w*1e-12))
let cl_closed = -1/(w*imag(zload))

* A negative or vanishing |R_N| means the core does not oscillate, so no figure is printed.
if rn_open <= 1e3
  echo "error: R_N with all branches open is $&rn_open ohm, not negative"
  quit 1
end
if rn_closed <= 1e3
  echo "error: R_N with all branches closed is $&rn_closed ohm, not negative"
  quit 1
end
if cl_open <= 0 | cl_closed <= cl_open
  echo "error: load $&cl_open F open and $&cl_closed F closed"
  quit 1
end

let rn_1p5_kohm = rn_open/1e3
let rn_3p7_kohm = rn_closed/1e3
let cl_start_pf = cl_open*1e12
let cl_final_small_pf = cl_closed*1e12
echo "rn_1p5_kohm = $&rn_1p5_kohm"
echo "rn_3p7_kohm = $&rn_3p7_kohm"
echo "cl_start_pf = $&cl_start_pf"
echo "cl_final_small_pf = $&cl_final_small_pf"

* ALL BRANCHES CLOSED, HELD DRIVE
* At 100 steps a cycle; no crystal is simulated, so Gear's damping does not
* enter. scripts/rn_post.tcl reads the load at the settled amplitude from the
* wave.
let step = period/100
tran 10n 9m 0 $&step
wrdata rn_wave.txt v(XIN) v(XOUT) v(amp)
.endc
.end
