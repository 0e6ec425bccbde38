KOMLET drawn core: negative resistance at the rated load
.include $ROOT/benches/crystal.spice

* SUPPLY AND ENABLE
Vsupply VDD 0 {vdd}
Ven EN 0 {vdd}

* DRAWN BLOCKS
Xbias VDD 0 EN vbp vbn en_i bias_ok xo_bias
Xcore VDD 0 XIN XOUT vbp en_i xo_pierce
Xdetector VDD 0 XIN vbp vbn en_i vpk vth xo_detector

* BANK STAND-INS
* Each pin gets the fixed MIM of the bank and one MIM of the area of its 64
* closed units (side 8 times the unit's 6.37 um in xschem/bank_unit.sch), so
* the crystal sees about the rated load without the bank switches.
XC_fixed_in XIN 0 cap_cmim w=36.2u l=36.2u m=1
XC_units_in XIN 0 cap_cmim w=50.96u l=50.96u m=1
XC_fixed_out XOUT 0 cap_cmim w=36.2u l=36.2u m=1
XC_units_out XOUT 0 cap_cmim w=50.96u l=50.96u m=1

* BOARD AND CRYSTAL SHUNT
Xboard XIN XOUT VDD 0 board
Cshunt XIN XOUT 1p

* Test current into XIN and out of XOUT
Itest XOUT XIN dc 0 ac 1

.option method=gear reltol=1e-4

.control
set num_threads=1
let w = 2*pi*32768
op
ac lin 1 32768 32768
let z = v(XIN) - v(XOUT)
let rn = -real(z)
let cl = -1/(w*imag(z)) - 1e-12
if rn <= 1e3
  echo "error: R_N at the rated load is $&rn ohm, not negative"
  quit 1
end
let rn_3p7_kohm = rn/1e3
let cl_pf = cl*1e12
echo "rn_3p7_kohm = $&rn_3p7_kohm"
echo "cl_pf = $&cl_pf"
.endc
.end
