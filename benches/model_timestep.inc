* Integration settings of the model bench's crystal runs
* Trapezoidal integration keeps the crystal's Q at 400 steps a cycle, which
* tests/test_model.tcl proves by a ring-down with the board's ESD diodes in.
* The motional current after enable is a few pA, so abstol is far below it.
.option method=trap reltol=1e-4 abstol=1e-16
.param tmax={1/(32768*400)}
